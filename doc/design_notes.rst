.. ---------------------------------------------------------------------------
.. design_notes.rst  Derivations, sizes and design failures
.. ---------------------------------------------------------------------------

=========================
spread-tamer design notes
=========================

1. Bias loop
============

1.1 β-compensated PTAT current
------------------------------

Q1 carries the emitter current I through R1, and Q2 carries p_eff·I with R2 in
its base. The bias op-amp forces V_A = V_B, so

.. math::

   I R_1 = V_{EB2} - V_{EB1} + \frac{p_{eff} I R_2}{1+\beta}
         = V_T \ln p_{eff} + \frac{p_{eff} I R_2}{1+\beta}

where Q1 and QL run at one current density and Q2 and QR at p_eff times it, so
that β in the base term is the β of QR. With R2 = R1/p_eff the base term
takes exactly the fraction 1/(1+β) of I·R1, and

.. math::

   I = \frac{1+\beta}{\beta}\,\frac{V_T \ln p_{eff}}{R_1},
   \qquad
   I_C = \frac{\beta}{1+\beta} I = \frac{V_T \ln p_{eff}}{R_1}.

The core pair QL and QR take copies of I from the same PMOS array, so their
collector currents are PTAT whatever β is, to the extent that β of QR equals
β of Q2 and β of QL equals β of Q1.

1.2 Bleed resistor R3
---------------------

The res_high_po body has tc1 = +514 ppm/K about 30 °C and its heads have no
temperature coefficient. With a plain PTAT numerator the collector current
falls below PTAT as R1 rises. R3, from V_B to VSS, takes V_B/R3 from Q2's
five units, so

.. math::

   p_{eff} = 5 - \frac{V_B}{R_3 I}.

V_B is CTAT and I is nearly PTAT, so the bled share falls with temperature and
ln p_eff rises. To first order the rise cancels R1's coefficient when

.. math::

   \frac{d \ln p_{eff}}{dT} = \frac{1}{p_{eff}}\,\frac{V_B}{R_3 I}
   \left( \frac{1}{T} - \frac{1}{V_B}\frac{dV_B}{dT} \right)
   \approx \mathrm{tc1}_{eff}

which, with V_B ≈ 0.66 V, dV_B/dT ≈ −1.8 mV/K and the head resistance counted
in tc1_eff, puts R3 near 30·R1. Because R3 and R1 are the same material, the
sheet spread cancels in their ratio.

1.3 Front-end sizes
-------------------

The front-end sizes and the reason for each are listed in the following
table. Resistances are at 27 °C and the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Element
     - Size
     - Reason
   * - PMOS unit
     - 4 × pfet_01v8_lvt W = 4 µm, L = 20 µm in series
     - W/L of 4/80 puts V_ov near 0.6 V, so g_m/I is about 3 V⁻¹ and the
       unit's σ(I)/I is near 0.16 %. Four devices in series because the kit
       bins stop at L = 20 µm. lvt keeps V_SG below 1.35 V at ss, −40 °C.
   * - Source array
     - 12 units: 1 + 5 (bias), 1 + 5 (core)
     - Ratio 1:5 in both pairs.
   * - PNP groups
     - 4 × pnp_05v5_W3p40L3p40 each for Q1, Q2, QL and QR
     - The large unit keeps the ikf and r_e error on ΔV_BE below 0.15 mV.
       Four units halve the QL/QR I_S and xti mismatch.
   * - R1
     - 4 × 20 µm res_high_po_0p35, 83 kΩ
     - Sets I_C = V_T ln(p_eff)/R1 near 0.5 µA.
   * - R2
     - 18 µm res_high_po_0p35, 18.9 kΩ
     - R1/p_eff with p_eff ≈ 4.44 at 27 °C.
   * - R3
     - 12 × 200 µm res_high_po_0p35, 2.4 MΩ
     - About 29·R1. Chosen on the vbe_ptat sweep, see below.

The sweep of R3 on the vbe_ptat bench (tt, ideal op-amp during design)
settled the segment count. Ten segments of 200 µm left −1.05 mV at −40 °C
and −0.15 mV at 125 °C, fourteen left −0.34 mV and −0.79 mV, and twelve
balance the two ends at −0.60 and −0.62 mV. What remains is curvature of
the resistor and of the bleed, which a single resistor cannot cancel.

1.4 Bias op-amp and start-up
----------------------------

st_bias_amp is a two-stage Miller op-amp. Its tail is one unit stack, so its
currents follow PGATE. The input pair is four pfet_01v8_lvt of 20/10 µm on
each side, with the well on the common source, which puts σ(ΔV_t) near
0.54 mV. The mirror load is nfet_01v8 of 10/20 µm (W/L of 1), because
nfet_01v8 matches better than the lvt device and a V_GS of 0.47 V at ff,
125 °C still leaves the input pair 0.19 V. The second stage is nfet_01v8
10/4 µm in weak inversion, loaded by two unit stacks that the loop turns
into diodes through OUT = PGATE. C_C = 1.9 pF with R_Z = 1.6 MΩ places a
left-half-plane zero.

st_startup compares a copy of the unit current with a fixed sink. The copy
has the unit's four pfet_01v8_lvt of L = 20 µm at W = 1.1 µm, so it carries
0.28 to 0.31 of the unit current at tt, ss and ff and keeps the unit's
speed. The sink is 60 nfet_01v8 of 0.42/15 µm in series with their gates on
VDD, 900 µm of channel, which takes 45 nA at 0.5 V on the comparator node S
at tt. While the copy is the weaker, S stays low, the detector nfet_01v8 is
off, the pull-up (two pfet_01v8 of 0.42/15 µm gated from S) holds T high,
and the pull-down on PGATE carries about 6 µA. Near 0.16 µA of unit current
at tt the copy overcomes the sink, S rises towards VDD, and the pull-down
and the pull-up turn off. The start-up pulls again whenever the unit current
falls below that level, so it cannot release inside the basin below the
bleed's second crossing. Once released it draws the sink's current and
nothing else.

The sink's current follows µ·(V_DD − V_t)², so it rises with the supply and
falls with temperature, while the copy's share of the unit current hardly
moves. The release level is therefore lowest at 125 °C, where the second
crossing is lowest too, and highest at ff, −40 °C and 1.98 V, where the
operating point is 456 nA. A level set by transistors alone cannot follow
the resistors. At ss, −40 °C and 1.60 V the operating point is 351 nA with
high R, and the second crossing is 106 nA with low R, so such a level keeps
at most a factor 1.8 from both. The sizes put the release 1.46 times below
the operating point at ff, −40 °C, 1.98 V and 1.47 times above the crossing
at ss, −40 °C, 1.60 V with low R, the two ends of the crossed corners.

The sink's gate holds about 3 pF of channel to VDD (378 µm² of thin
oxide). After the bench's 10 µs supply ramp its inversion charge lifts S to
near VDD − V_t, which reads as released, until the stack has drained it,
30 to 40 µs later at 125 °C. At 125 °C the release level is also lower than
before, and from there the loop slews PGATE on a tail current of about
0.1 µA. The ramp case is therefore slower than with the resistor at ff
(65 against 16 µs) and at fs, 125 °C, 1.60 V (168 against 50 µs, the
startup command of the crossed corners below on either schematic). The held
case at ss, the slowest before, is about the same (127 against 131 µs).

The figures are listed in the following table, from
``signoff sim signoff/spread_tamer.toml loop_break --corner tt,ss,ff -j 2``
(``make loop-break``: second crossing, release level, the start-up's own
supply current and its pull on PGATE at the operating point) and
``signoff sim signoff/spread_tamer.toml startup --corner tt,ss,ff -j 2``
(row bias_startup), schematic start-up with the extracted front-end. The
rows of the previous form, the narrow copy at W = 0.7 µm into the sense
resistor RS, come from the same commands on that schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Second crossing of V_A − V_B
     - 63.5 nA
     - 79.5 nA
     - 36.1 nA
   * - Operating point (upper crossing)
     - 501 nA
     - 351 nA
     - 727 nA
   * - Release level, current comparator
     - 158.7 nA
     - 156.2 nA
     - 129.8 nA
   * - Release level, narrow copy into RS
     - 194.2 nA
     - 200.3 nA
     - 176.0 nA
   * - Start-up supply at the operating point, current comparator
     - 63.5 nA
     - 50.5 nA
     - 67.0 nA
   * - Start-up supply at the operating point, narrow copy into RS
     - 88.3 nA
     - 59.4 nA
     - 112.4 nA
   * - Pull on PGATE at the operating point, current comparator
     - 0.71 pA
     - 0.48 pA
     - 11.1 pA
   * - Settling from the ramp / from 50 nA, current comparator
     - 49.9 / 56.4 µs
     - 77.0 / 126.9 µs
     - 65.2 / 25.6 µs
   * - Settling from the ramp / from 50 nA, narrow copy into RS
     - 47.8 / 53.8 µs
     - 50.5 / 130.5 µs
     - 16.4 / 24.9 µs

The release level lies 2.5, 2.0 and 3.6 times above the second crossing and
3.2, 2.2 and 5.6 times below the operating point at tt, ss and ff. The
start-up's supply current is inside its 0.1 µA share at all three corners,
where the narrow copy into RS drew 112 nA at ff. vbe_ptat and bias_loop
give the same figures as before (−0.74 to +0.04 mV and a phase margin of
65.0 to 95.3°). With the gated comparator of section 2.1 in the bench's
modulator, the CI run of revision 12a993e gave settling times of 49.9 /
56.4, 77.1 / 126.8 and 65.2 / 25.6 µs, and with the modulator extracted
the CI run of revision f550bcb gave the same but 25.7 µs at ff.

The crossed corners are listed in the following table, from
``signoff sim benches/crossings.toml loop_break --corner ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc,sf_cold,fs_cold,sf_hot,fs_hot --samples 0 -j 2``
and the same command for startup, schematic start-up with the extracted
front-end. The ratio columns give the release level over the second
crossing and the operating point over the release level.

.. list-table::
   :header-rows: 1
   :widths: 25 11 11 11 13 12 17

   * - Corner
     - Second crossing
     - Release
     - Operating point
     - Ratios
     - Start-up supply
     - Settling, ramp / 50 nA
   * - ss, 125 °C, 1.60 V, high R
     - 29.3 nA
     - 73.2 nA
     - 573 nA
     - 2.50 / 7.83
     - 30.1 nA
     - 45.7 / 29.7 µs
   * - ff, 125 °C, 1.60 V, low R
     - 36.1 nA
     - 85.8 nA
     - 727 nA
     - 2.38 / 8.48
     - 39.8 nA
     - 84.2 / 25.3 µs
   * - ff, −40 °C, 1.98 V, low R
     - 98.7 nA
     - 311.4 nA
     - 456 nA
     - 3.15 / 1.46
     - 126.0 nA
     - 67.3 / 70.8 µs
   * - ss, −40 °C, 1.60 V, low R
     - 106.2 nA
     - 156.2 nA
     - 465 nA
     - 1.47 / 2.98
     - 50.5 nA
     - 59.8 / 101.2 µs
   * - ff, 125 °C, 1.98 V, high R
     - 27.1 nA
     - 129.8 nA
     - 546 nA
     - 4.79 / 4.20
     - 67.0 nA
     - 43.7 / 43.2 µs
   * - sf, −40 °C, 1.60 V
     - 86.6 nA
     - 182.1 nA
     - 445 nA
     - 2.10 / 2.44
     - 65.1 nA
     - 52.0 / 99.5 µs
   * - fs, −40 °C, 1.60 V
     - 87.5 nA
     - 162.8 nA
     - 376 nA
     - 1.86 / 2.31
     - 54.4 nA
     - 93.0 / 96.5 µs
   * - sf, 125 °C, 1.60 V
     - 31.9 nA
     - 79.7 nA
     - 669 nA
     - 2.50 / 8.39
     - 37.6 nA
     - 37.1 / 21.6 µs
   * - fs, 125 °C, 1.60 V
     - 32.1 nA
     - 79.1 nA
     - 624 nA
     - 2.46 / 7.89
     - 32.1 nA
     - 168.1 / 56.1 µs

Exactly one crossing lies above the release level at every crossed corner.
The start-up draws 126 nA at ff, −40 °C, 1.98 V, where the sink is
strongest, which is over its 0.1 µA share at that corner.

Five fixed-seed mismatch samples at ss
(``signoff sim signoff/spread_tamer.toml loop_break --corner ss --samples 5 -j 2``
and the same for startup) put the release level at 153.9 to 156.4 nA
against second crossings of 79.0 to 79.7 nA and operating points of 350 to
353 nA, and the start-up draws 50.5 to 50.6 nA. The sink's 900 µm of
channel and the copy's 88 µm² leave little to mismatch, so no sample comes
near the basin. The startup samples settle in 76.3 to 80.3 µs from the ramp
and 118.9 to 139.7 µs from 50 nA. The two decks draw different samples, so
each figure belongs to its own deck.

The start-up is not drawn. The gate areas of its devices add up to 483 µm²
(sense copy 88, sink 378, pull-up 12.6, pull-down 3.4 and detector 1.0 µm²).
Drawn as ten rows of six sink devices sharing their diffusion, about 92 µm
long at a pitch near 1.3 µm, with the PMOS in one n-well along them, it
would take about 92 × 22 µm, some 2,000 µm². That is an estimate from the
design rules, not a layout.

The first form sensed a whole unit stack into 2.7 MΩ and drew 0.49 µA at
tt, five times its 0.1 µA share of the supply current. The second sensed
the narrow copy into RS, 16 segments of res_high_po_0p35 of L = 900 µm.
RS is 16.0 MΩ by the kit's fixed-width model of that resistor
(900 µm × 1112.41 Ω/µm + 590 Ω a segment). The continuous model that the
benches simulate gives 14.3 MΩ at tt, 27 °C, 15.3 MΩ at ss, −40 °C with high
R and 13.4 MΩ at ff, 125 °C with low R (ngspice operating point of the 16
segments with the corner models that signoff includes). The two kit models
differ by 12 % on this device. Its body alone, 14.4 mm of 0.35 µm poly,
would have taken about 12,000 µm² (section 5).

1.5 Front-end layout
--------------------

st_frontend is drawn by layout/st_frontend.tcl, a Magic script that places
the kit's generated devices and the kit's fixed PNP cell and wires them on
metal1 to metal3. The block is 206.96 × 116.00 µm.

The twelve PMOS units are rows of four pfet_01v8_lvt at a 20.29 µm pitch,
where neighbours share their source and drain diffusion, so each stack needs
no wiring inside it. The rows run, from the bottom, dummy, VB, VER, VB, VER,
VB, VA, VEL, VER, VB, VER, VER, VB and dummy. The two single units sit at
the centre, and each group of five has the centroid of its single partner,
so a linear gradient along the column leaves both 1:5 ratios unchanged. Two
single units cannot both sit on the centre of the array, which is why the
groups share their partner's centroid instead. The devices' own guard rings
are off, one n-tap ring surrounds the array, and an n-tap strip runs between
every two rows to keep each diffusion within the latch-up distance.

The PNPs are a 6 × 6 array of the kit's pnp_05v5_W3p40L3p40 cell at a 7 µm
pitch. The outer ring is dummies with every terminal on VSS. In the 4 × 4
core each of Q1, Q2, QL and QR has one unit in every row and every column,
and its centroid at the centre of the array. The cell's base and collector
rings are on local interconnect only, so contacts take them up to metal.

R1 (four 20 µm segments), R2 (one 18 µm segment) and R3 (twelve 200 µm
segments) are res_high_po_0p35 segments side by side, each group between
dummy segments on VSS. R3 runs along the bottom of the block.

The sign-off of the drawn block, from ``signoff run signoff/st_frontend.toml``,
is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against xschem/st_frontend.sch
     - 81 devices and 7 ports match
   * - Extracted wiring capacitance
     - 1750 fF, of which 1042 fF lies between VDD and VSS, 433 fF between
       PGATE and VDD, and 60 to 80 fF on each of VEL and VER
   * - Core ΔV_BE against V_T·ln 5 (row core_dvbe, ±3 %)
     - +1.18 % (tt), +1.21 % (ss), +1.25 % (ff), extracted

The +1.2 % of core_dvbe is the same on the schematic. A unit on the wrong
net turns the 1:5 ratio into 4:2, 4:1 or 6:1, which lies 11 % or more away.

2. Modulator
============

2.1 Comparator
--------------

st_comparator is a StrongARM latch with an nfet_01v8_lvt input pair of
6/0.35 µm. On the schematic it still decided within 44 ns at 0.5 V common
mode at ss, −40 °C and 1.60 V, while the drawn comparator's offset there
is −2.5 mV (section 2.12). The sensor's input common mode is 0.65 V. Two equal inverters read its outputs ON and OP into SET
and RESET. These reach the SR latch only through two three-input NAND
gates with STROBE and CLRB, whose outputs SN and RN are active low, so the
latch can be set or reset only while the StrongARM evaluates, and nothing
that reaches ON and OP between strobes can move it. The latch itself is a
pair of NAND gates, QI = !(SN·QBI) and QBI = !(RN·QI·CLRB), and BS is QBI
inverted. CLR holds SN and RN high and forces QBI high, so it wins over any
decision and the first converted cycle after a reset has bs = 0.

In a NAND latch each high node is held by one pfet_01v8 and the stacks are
in nfets. The pfet threshold is near 1.16 V at ss, −40 °C and 1.60 V, where
the former NOR latch held QI high through three pfets in series. The hold
pfets are 1.5/0.25 µm and the stacked nfets 0.84/0.15 µm. Every PMOS of
the comparator has L = 0.25 µm for leakage. The drawn comparator's wiring
puts about 15 fF on QI and QBI and 7 fF on SN and RN (section 2.12).

The comparator's own benches, run on the extracted comparator with
``signoff sim signoff/spread_tamer.toml comparator --corner tt,ss,ff -j 2``
and the same for comparator_kickback (``make comparator`` records both with
the steering bench), give the figures in the following table. The wiring
doubles the delay and the idle current against the schematic with its
estimated wire loads (1.66, 3.14 and 1.14 ns, 0.13, 0.11 and 1.19 nA),
well inside the 200 ns STROBE pulse. Every clear and decision of the
benches was right, and the steering bench is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Offset
     - Delay at 1 mV
     - Peak kickback
     - Idle current
   * - tt
     - 0.092 mV
     - 3.10 ns
     - 0.547 mV
     - 0.25 nA
   * - ss
     - 0.092 mV
     - 7.13 ns
     - 0.615 mV
     - 0.22 nA
   * - ff
     - 0.092 mV
     - 1.93 ns
     - 0.589 mV
     - 1.41 nA

2.2 Steering
------------

st_steering is built from sky130_fd_sc_hd cells (inv_1, a21o_1, and2_1,
and3_1, and3b_1, a22o_1 and buf_2). The pairs that connect one bottom plate
to two sources (D_L and D_R, B_L and B_S, T_L and T_R) never overlap,
because each is gated by one of the delayed phases, which are 480 ns apart.
INTB, the complement of INT, is taken from an inverter after the INT buffer,
so the dummy switches on the C_INT plates close only once INT has opened.
B_L and B_S also feed the hold devices of the V_BE units' switches
(section 2.5), which draw about 6 nA from the high one of the two at ff,
125 °C. The logic is unchanged by them, and the
steering bench finds no logic error at tt, ss and ff.

2.3 Integrator OTA
------------------

st_ota is a folded cascode with a pfet_01v8_lvt input pair of 240/0.85 µm
(24 fingers) on a 3.5 µA tail, with its well on the common source. The pair
runs near weak inversion, which leaves the tail 0.44 V of V_SD at ss,
−40 °C, 1.60 V with the inputs at 0.65 V, and gives each input device g_m of
36 µS at tt and 27 µS at ss (at least 25 µS is needed to settle in PHI2).
L = 0.85 µm on the pair, L = 6 µm on the NMOS cascodes and L = 4 µm on the
sinks hold the gain above 70 dB at every corner. The NMOS cascodes are
biased by a replica sitting on a triode device, which keeps the folding
nodes near 0.2 V and the gain at ±0.3 V of output swing above 70 dB at ff
(schematic, single fingers).
CMC drives the NMOS sinks, so a rise of CMC pulls the outputs down. The OTA
draws 5.6 µA at tt. The sinks, NMOS cascodes and PMOS cascodes are two
fingers each (nf = 2) as drawn, which costs about 2 dB against single
fingers. With the extracted OTA, CMFB and network the gain in the
sensor's ota_gain bench is 71.9, 70.7 and 71.9 dB at tt, ss and ff (CI run
of revision f550bcb).

2.4 Common-mode feedback
------------------------

st_cmfb derives VCM from one unit stack through 271 kΩ of res_high_po into a
replica of the sinks at 1/4.4 of their current, so VCM = V_B + I·R stays at
0.644 to 0.654 V over the corners. Two alternating sets of 2 × 400 fF are
charged to VCM − V_B in one phase and placed across the outputs in the
other, against 25 fF sense capacitors. Two lvt followers from the outputs
onto CMC clamp the common mode at power-up, when CMC holds no charge yet.

2.5 Switched-capacitor network
------------------------------

Every capacitor of st_sc_network is a separate 11.03 × 11.03 µm cap_mim_m3_1
unit of 250 fF. Each half has 16 ΔV_BE units, one V_BE unit, one trim unit
and eight units for C_INT, so the ratios track. The top plates stay on the
summing nodes in both phases, which is what makes the sampling correlated
double sampling: the OTA stores its offset on them in PHI1 and integrates
around the same voltage in PHI2. The bottom-plate switches are
nfet_01v8_lvt of 4/0.15 µm (19 kΩ at 0.85 V at ss, −40 °C, 1.60 V, and
2.2 kΩ at the 0.76 V that VEL holds there). Each V_BE unit reaches VEL
through two of them in series (37 kΩ at 0.85 V, 4.5 kΩ at 0.76 V) and VSS
through an nfet_01v8 of 1/0.5 µm (2 kΩ), for the leakage reasons below.
The INT switch is 1 µm wide because its channel charge lands on C_INT.

That charge follows the output voltage, so it made the held state grow by
791 ppm a cycle at tt. A 0.5 µm nfet_01v8_lvt dummy on each C_INT plate,
closed by INTB, takes back the part that depends on the state. The dummy
moves every corner by 350 to 800 ppm per µm of width while the corners
span about 1000 ppm, and 0.5 µm balances them. The reset switches have
L = 0.5 µm, because at L = 0.15 µm their leakage across C_INT took about
0.04 % a cycle off the held state at ff, 125 °C.

A bs = 1 cycle takes the V_BE unit's whole C_S·V_BE from VEL, which has
only about 0.2 pF of its own, so VEL fell by about 400 mV at tt and QL
turned off. Most of that dip is the V_BE sample itself. The rest, about
80 mV, comes from the gap between the phases, where the bottom-plate
switches leave their charge on the floating summing nodes and the open
OTA outputs run towards the rails. Each of VEL and VER now carries two
250 fF units to VSS as a reservoir, which cuts the dips by a factor of two
to three. A larger reservoir settles worse, because the emitter resistance
of the PNPs then charges more capacitance (see section 5).

The per-cycle state gain and the dips, from the integrator_cycles bench
(``signoff sim signoff/spread_tamer.toml integrator_cycles``, schematic),
are listed in the following table. The bench runs a reset, two bs = 0
cycles, three idle cycles, four bs = 1 cycles and three more idle cycles,
and fits the growth of the held state over the idle cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - State gain a cycle, before the dummies
     - +791 ppm
     - −87 ppm
     - −300 ppm
   * - State gain a cycle, with the dummies
     - +370 ppm
     - −235 ppm
     - −367 ppm
   * - VEL dip in PHI1 / PHI2, before the reservoirs
     - 389 / 423 mV
     - 510 / 529 mV
     - 212 / 261 mV
   * - VEL dip in PHI1 / PHI2, with the reservoirs
     - 122 / 190 mV
     - 153 / 243 mV
     - 69 / 120 mV
   * - VEL error 4 µs into PHI1 / PHI2, with the reservoirs
     - −1.0 / −2.1 µV
     - −18.9 / +28.8 µV
     - −0.4 / −1.8 µV
   * - State gain a cycle, with the V_BE switches split
     - +357.6 ppm
     - −253.5 ppm
     - −377.1 ppm
   * - VEL dip in PHI1 / PHI2, with the V_BE switches split
     - 62.6 / 164.9 mV
     - 93.6 / 229.9 mV
     - 33.9 / 76.2 mV
   * - VEL error 4 µs into PHI1 / PHI2, with the V_BE switches split
     - −2.1 / +2.1 µV
     - −18.3 / +30.3 µV
     - −0.4 / −1.9 µV

The charge-balance model takes the state gain as a parameter. Averaged over
41 values of V_BE, 1000 ppm a cycle moves the 2048-cycle count by at most
0.22 count at −40 °C and 0.41 count at 125 °C, so the row
integrator_state_gain of the project's own configuration holds the figure
within ±1000 ppm at every corner.

At ss, −40 °C, 1.60 V the front-end does not settle within 1.5 µs of a
phase edge, before or after the split of the V_BE switches. 1.5 µs into
PHI1 / PHI2 VEL is still −2.61 / +1.39 mV from its end value with the
single switches and −2.47 / +1.49 mV with the split ones, read with the
kick function of measure/cycles.py at 1.5 µs from the waveform that the
integrator_cycles deck writes. The PNPs' emitter resistance charging the
sixteen ΔV_BE units sets that time, not the switches, whose resistance is
2 to 5 kΩ at the levels of VEL and VER there.

Leakage at 125 °C
   At ff, 125 °C an open nfet_01v8_lvt of 4/0.15 µm with V_GS = 0 passes
   1.4 nA at 0.42 V, and QL's emitter resistance, about 48 kΩ there, turns
   each nanoampere taken from VEL into about 48 µV. Only the V_BE units
   had an open switch with VEL on one side and VSS on the other. In PHI1,
   and in both phases of a bs = 0 cycle, the unit on VEL had its open
   switch to VSS (MBPS) across V_BE and the unit on VSS its open switch to
   VEL (MBNS), and in PHI2 of a bs = 1 cycle the two swap. The ΔV_BE and
   trim switches only ever lie between VEL, VER and plates at one of them,
   so an open one has V_GS near −0.42 V and passes under 0.1 pA.

The current drawn from VEL in the PHI1 state is split in the following
table. It comes from an operating point of st_bias and st_sc_network at
ff, with the summing nodes and OTA outputs held at 0.65 V, the switch
controls at their PHI1 levels and an unloaded copy of st_bias beside it,
read from the devices' drain and junction currents in plain ngspice with
signoff's start-up file. That deck is not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Path from VEL
     - Single switches
     - Split switches
   * - Open switch to a plate on VSS (MBNS, then MBNS1)
     - 1.39 nA
     - 0.3 pA
   * - Open switch from a plate on VEL to VSS (MBPS)
     - 1.09 nA
     - 22.5 pA
   * - Hold device MBPH, its source on VEL
     -
     - 14 pA
   * - Junctions of the switch sides on VEL and on plates at VEL
     - 0.53 nA
     - 0.61 nA
   * - VEL less the unloaded front-end
     - −144 µV
     - −31 µV

The V_BE unit's switch to VEL is now two nfet_01v8_lvt of 4/0.15 µm in
series. While they are open, a diode-connected nfet_01v8 of 0.42/1 µm from
the opposite control (B_S for the P unit, B_L for the N unit) holds the
node between them near that control less a threshold, so the switch on VEL
sees V_GS ≈ −V_BE and the one on the plate leaks from the control line.
In the gaps, where both controls are low, the node floats. No VDD and no
change to the steering are needed. The switches to VSS became nfet_01v8 of
1/0.5 µm, which pass 0 V with the whole supply as gate drive and leak
22 pA. What remains is the junction leakage of the 4 µm switches, about
45 pA for each side at VEL.

VEL and VER at the end of each phase of the last idle cycle, where the
held state is near zero, against an unloaded copy of st_bias in the same
deck, from ``signoff sim signoff/spread_tamer.toml integrator_cycles``
(figures vel_end_phi1_uv to ver_end_phi2_uv, schematic network, extracted
front-end), are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - End of PHI1 / PHI2
     - tt
     - ss
     - ff
   * - VEL, single switches
     - 0.0 / −0.8 µV
     - −0.2 / +9.5 µV
     - −131.3 / −141.5 µV
   * - VEL, split switches
     - +0.2 / −0.2 µV
     - −0.2 / +11.0 µV
     - −18.5 / −28.9 µV
   * - VER, single switches
     - +0.1 / −0.1 µV
     - +0.1 / +0.6 µV
     - −1.0 / −3.0 µV
   * - VER, split switches
     - +0.1 / +0.1 µV
     - +0.1 / +1.1 µV
     - −1.2 / −3.5 µV

At ff with high R and C (``signoff sim benches/crossings.toml
integrator_cycles --corner ff_high_rc``) VEL ends PHI1 / PHI2 at
−177.1 / −189.7 µV with the single switches and −25.9 / −38.4 µV with the
split ones, and VER within 4.2 µV in both.

VEL enters the V_BE sample and, with the opposite sign, the sixteen ΔV_BE
samples, so through μ = 16ΔV_BE/(16ΔV_BE + V_BE) the errors at ff move the
reading at 125 °C by about +0.36 °C with the single switches and +0.06 °C
with the split ones (A = 608 °C, μ = 0.681). The 30 °C trim removes
neither. The PHI2 figure at ss is the front-end still settling.

In PHI2 of cycles with a large held state VEL ends lower still, by about
100 µV at ff with a held state of 0.45 V (−236 µV before the split and
−117 µV after it, in cycles 2 to 5 of the same bench's waveform), and VER
by about 20 µV. That part is not leakage. The summing nodes' common mode
falls by about 0.5 mV/µs through PHI2 in those cycles, and the 4.5 pF of
sampling capacitance on each summing node draws about 2 nA from VEL and
VER through the closed switches. It is not addressed here.

2.6 Bench aids
--------------

An operating point cannot see the charge that a switched-capacitor CMFB
holds. ota_gain and ota_loop therefore tie CMC through 10 MΩ, about the
CMFB's own average resistance, to the voltage at which that charge settles,
which each bench finds by a bisection of operating points. ota_loop also
places 1 GΩ across each C_INT to give the summing nodes a DC point, and
removes it before its settling transient. ota_gain drives the summing nodes
open loop from the bench. These elements exist only in those two benches.

2.7 Conversion timing
---------------------

A cycle lasts 10 µs. Its clock edges, as the benches drive them through
1 kΩ with 2 ns edges, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Signal
     - High
     - Use
   * - PHI1
     - 0 to 4.5 µs
     - OTA in unity gain (UG), bottom plates on their PHI1 source
   * - PHI1D
     - 0 to 4.52 µs
     - Bottom-plate switches of PHI1
   * - PHI2
     - 5.0 to 9.5 µs
     - C_INT across the OTA (INT)
   * - PHI2D
     - 5.0 to 9.52 µs
     - Bottom-plate switches of PHI2
   * - STROBE
     - 9.6 to 9.8 µs
     - Comparator decision on the held C_INT plates INTP and INTN
   * - INT_RST
     - 0.1 to 19.9 µs, from st_controller
     - Shorts C_INT and clears the comparator

The comparator reads the C_INT plates rather than the OTA outputs, because
the plates hold the state once INT opens while the OTA runs open loop in
the gaps. BS changes only after PHI2D has fallen, so the steering never
sees it move inside a phase. The bit of cycle k is decided at the strobe
of cycle k − 1, and the conversion bench samples BS 2 µs into each cycle.

The first form of the model, the charge-balance loop of the model package,
runs the same loop on the front-end voltages. A bs = 0 cycle adds 16·ΔV_BE,
a bs = 1 cycle subtracts V_BE less the trim unit's carry, the held state
grows by the integrator's own gain a cycle, and the first converted cycle
has bs = 0.

The model takes VEL and VER from the operating point of the counted
transient itself, taken with every phase low, because
ngspice draws a mismatch sample in the order in which a deck reads its
devices and a separate deck could see another sample. The sampling
capacitors draw no DC current, so these would be the levels to which VEL
and VER settle before each phase ends if no switch leaked. The bench prints
the difference at the end of the last cycle's phases. It stays within
1.5 µV at tt, over the five mismatch samples and at −40 °C. With the single
V_BE switches it reached −69 / −83 µV on VEL at ff in CI and −96 / −111 µV
at ff with high R and C, because the open switches between VEL and VSS
load QL at 125 °C (section 2.5). That does not move a 256-cycle count, but
VEL is the V_BE sample and the low side of the sixteen ΔV_BE samples, so
it moved the reading at 125 °C by about +0.2 to +0.3 °C, which the 30 °C
trim cannot remove. The operating point with every phase low is itself
loaded, by the floating plates' switches, and lay 62 µV below an unloaded
front-end at ff before the split and 36 µV after it (the operating-point
deck of section 2.5 with every control low), so the bench's figure
understates the load on VEL. With the split V_BE switches the bench
(``signoff sim signoff/spread_tamer.toml conversion --corner ff --samples 0``)
gave vel_phi1_uv / vel_phi2_uv of +17.8 / +6.7 µV and ver_phi1_uv /
ver_phi2_uv of +2.1 / +0.3 µV at ff, and counted 177 against the model's
177. VEL now ends each phase above the operating point, because with every
control low the hold devices are off, the node between the split switches
floats, and the operating point carries more leakage than the phases do.
Against the bench's own deck of st_bias alone (frontend_vel, 0.419156 V)
the operating point lies −36.5 µV and the ends of PHI1 / PHI2 −18.7 /
−29.8 µV.

The counted transient runs at reltol = 1e-4 with trtol = 7 and a 100 ns
step limit, and the three short trim-step transients at reltol = 1e-5 with
trtol = 7 and no limit. The points crowd at the phase edges, where the
standard cells of st_steering switch in steps of 10 to 30 ps, and each edge
of PHI1, PHI2 and STROBE costs 55 to 75 points. CPU time differs three to
four times between machines for the same points, so the transient is
budgeted in points and Newton iterations. Its cost at tt is listed in the
following table (``make conversion-time``, one run at a time on one
machine, with a CI run of the whole project sharing the machine during the
first two rows of the record, so their CPU times are high). Revision
24bd722 is the last with the modulator simulated from its schematics and
their estimated wire loads, and revision d8bf93a the last before the gated
latch and the start-up's sink. The record also gives each figure a cycle
of the 258-cycle transient.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 20 16

   * - Deck
     - Accepted points (a cycle)
     - Rejected points (a cycle)
     - Newton iterations (a cycle)
     - CPU
   * - Revision d8bf93a (former latch, sense resistor), trtol 7, 100 ns
     - 130400 (505.4)
     - 32691 (126.7)
     - 615788 (2386.8)
     - 195.4 s
   * - Revision 24bd722 (schematic modulator), trtol 7, 100 ns
     - 130693 (506.6)
     - 33141 (128.5)
     - 638284 (2474.0)
     - 252.7 s
   * - Present circuit (extracted modulator), trtol 7, 100 ns
     - 120268 (466.2)
     - 27008 (104.7)
     - 538034 (2085.4)
     - 307.7 s
   * - Present circuit, trtol 70, 1 µs (not used)
     - 54692 (212.0)
     - 9517 (36.9)
     - 266140 (1031.6)
     - 151.8 s

The extracted modulator takes 8 % fewer accepted points, 19 % fewer
rejected points and 16 % fewer Newton iterations than the schematic
modulator, so the extraction adds no work in points and iterations, while
each iteration costs more, because the extracted leaves bring 652 wiring
capacitors into the matrix. By CPU time the iteration is 44 % dearer in
this record and 32 % dearer in the record of revision f550bcb, which ran
beside lighter work, so the load on the machine moves that figure by about ten
points. The gated latch and the start-up's sink had left the points within
0.2 % and the iterations within 3.7 % of revision d8bf93a's. The attempt at
trtol = 70 with the 1 µs limit takes 212 points a cycle and half the
iterations and counts right at tt, but the latch jumped at ss in a CI run
(section 5), so it is not used, and the transient's work stays on the
pending list as conversion_time.
``make tolerance`` counts 133 against the model's 133 at reltol = 1e-3 and
at 1e-4, with fine readings −0.002 and +0.025 °C from the error model's.

The trim step is read 50 ns before PHI2 falls, while INT still closes C_INT
around the OTA, because the opening bottom-plate switches kick the floating
C_INT plates by an amount that depends on which trim switches open.

2.8 Recorded runs
-----------------

Four runs outside CI are recorded with the make targets that produce them.
``make loop-break`` sweeps V_A − V_B against the unit current at tt, ss and
ff. It finds crossings at 63.5 and 501 nA (tt), 79.5 and 351 nA (ss) and
36.1 and 727 nA (ff), with the start-up releasing at 159, 156 and 130 nA
(194, 200 and 176 nA with the former sense resistor), so exactly one
crossing lies above the release level at every corner. ``make cds-offset``
integrates a zero input for ten cycles on ten mismatch samples at tt. With
the extracted modulator the OTA offset spread over −4.3 to +2.5 mV
(σ 2.2 mV), and the signed drift that CDS leaves, referred to the input,
lay between −21.1 and +8.0 µV, beyond the 20 µV of the error budget
(section 3.2 and the pending list).

``make tolerance`` runs the conversion at tt at reltol = 1e-3 and 1e-4, and
both count 133 against the model's 133, with fine readings −0.002 and
+0.025 °C from the error model's. ``make crossings`` runs each block's
shortest bench and one conversion at the corners that the locked three do
not cross, all at 1.60 V but one: ss at 125 °C, ff at 125 °C, ff at −40 °C
and 1.98 V, sf and fs at −40 °C, ss with low R and C at −40 °C, and ff with
high R and C at 125 °C and 1.98 V. The bias loop runs sf and fs at 125 °C,
where its margin is lowest, the start-up and the loop break run sf and fs
at both ends, and every other block runs them at −40 °C, where thresholds
are highest and settling and decisions are slowest. The record was made on
the present circuit (extracted front-end and modulator, trtol = 7). Every
row is met there. The thinnest figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Row
     - Worst
     - Crossing
   * - bias_margin
     - 60.1°
     - sf, 125 °C, 1.60 V
   * - bias_startup
     - 168.1 µs
     - fs, 125 °C, 1.60 V, from the supply ramp
   * - Release over the second crossing
     - 1.47 (156.2 against 106.2 nA)
     - ss with low R and C, −40 °C
   * - Operating point over the release
     - 1.46 (456 against 311 nA)
     - ff, −40 °C, 1.98 V
   * - Start-up supply
     - 126 nA
     - ff, −40 °C, 1.98 V
   * - vbe_ptat
     - −0.76 mV
     - ss with low R and C, −40 °C
   * - ota_gain
     - 69.7 dB
     - fs, −40 °C, 1.60 V
   * - integrator_margin
     - 92.6°
     - ff, 125 °C, 1.60 V
   * - cmfb_margin
     - 76.8°
     - ff, −40 °C, 1.98 V
   * - conversion
     - 0 counts at all seven
     -
   * - conversion_fine
     - −0.116 to +0.062 °C
     - −0.116 °C at ss with low R and C, −40 °C
   * - supply current
     - 20.3 µA
     - ff, 125 °C, 1.60 V

The comparator cleared and decided at every crossing, and the steering
kept its 479 ns of non-overlap with no logic error. The start-up's supply
exceeds its 0.1 µA share only at ff, −40 °C and 1.98 V, which is not a
limit of the specification. The first crossed run, at reltol = 1e-3 and
before the INT dummies, counted 2 to 8 above the model at four crossings
at −40 °C (section 5).

2.9 Fine reading
----------------

One count of 256 cycles is about 2.4 °C, so the count alone cannot show an
error of a few tenths of a degree between the transistors and the model.
The conversion bench therefore also reads the residue that C_INT holds
after the last cycle, the quantity that a residue reading on the chip
would convert.

C_INT's positive half lies between SUMP and INTN and its negative half
between SUMN and INTP. The state S, in volts across C_INT, is the held
charge

.. math::

   S = \bigl(V_{INTP} - V_{SUMN}\bigr) - \bigl(V_{INTN} - V_{SUMP}\bigr)

taken 50 ns before PHI2 falls, where the trim step is read. It rises in
bs = 0 cycles and falls in bs = 1 cycles, as the model's state does, and
unlike V(INTP) − V(INTN) it carries no OTA offset. A bs = 0 cycle adds
a = 2·(C_S/C_INT)·16·ΔV_BE, a bs = 1 cycle subtracts b = 2·(C_S/C_INT)·V_BE,
and a trim carry adds t = 2·(C_S/C_INT)·ΔV_BE with the sign of the trim
word. After N cycles with N1 ones and C signed carries, from the state S_0
of the reset cycle,

.. math::

   S_N - S_0 = N a - N_1 (a + b) + C t,
   \qquad
   \mu = \frac{N_1}{N} + \frac{S_N - S_0 + (w N_1 - C)\,t}{N\,(a + b - w t)}

with w the trim word over 256. The term (w·N1 − C)·t is the residue of the
controller's trim accumulator, which the model holds as well, so the
reading takes it out. a, b and t are the means of the held state's own
steps (bs = 0, bs = 1 without a carry, and the change that a carry makes),
so the reading needs neither the capacitor ratio nor the sampled voltages.
The first converted cycle, which starts from the released reset, stays out
of the means. The carries come from running the controller's accumulator
on the sampled bitstream. measure/residue.py holds the arithmetic. It fails
when the steps of one kind spread by more than 2 %, which a misread
instant, a swapped node or a cycle that lost its charge balance causes.
For the model's own state sequence the reading equals the model's
unquantized μ to 1e-12 at trim words 0, +100, −77, +3 and −128.

The bench prints the transistors' reading fine_c beside the error model's
unquantized reading model_fine_c for the same sample, VEL, VER, trim word
and reset (section 3.6), and their difference fine_error_c. The ideal
charge balance (α = 16, no finite gain, residue or state gain) is printed
beside them as ideal_fine_c and ideal_fine_error_c. All go through the
fitted readout (section 3.4). The step ratio a / (a + b − w·t) is printed
as a cross-check (fine_step_error_c). The row conversion_fine holds the
difference within ±0.15 °C at tt, ss and ff, and conversion_fine_mismatch
on the five mismatch samples at ss. The bound is what remains when the
model's worst error after trim, −0.794 °C, and what the model does not
carry must stay together inside the stretch of ±1.0 °C.

The fine readings of the transistors against the error model are listed in
the following table, at transistor level with the controller and the
extracted front-end and modulator, from a CI run of revision f550bcb on a
clean clone. The counts are the controller's against the model's 256-cycle
count.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 12 11 11

   * - Run
     - Counts
     - Transistors
     - Error model
     - Difference
     - Step ratio
     - Ideal balance
   * - tt
     - 133 / 133
     - 26.971 °C
     - 26.947 °C
     - +0.025 °C
     - +0.026 °C
     - +0.033 °C
   * - ss
     - 105 / 105
     - −40.228 °C
     - −40.162 °C
     - −0.066 °C
     - −0.065 °C
     - −0.010 °C
   * - ff, trim +100
     - 177 / 177
     - 132.490 °C
     - 132.394 °C
     - +0.097 °C
     - +0.095 °C
     - +0.024 °C
   * - ss, sample 1
     - 105 / 105
     - −40.463 °C
     - −40.396 °C
     - −0.067 °C
     - −0.065 °C
     - −0.071 °C
   * - ss, sample 2
     - 105 / 105
     - −39.782 °C
     - −39.721 °C
     - −0.062 °C
     - −0.060 °C
     - −0.107 °C
   * - ss, sample 3
     - 105 / 105
     - −40.001 °C
     - −39.938 °C
     - −0.063 °C
     - −0.061 °C
     - +0.087 °C
   * - ss, sample 4
     - 105 / 105
     - −40.282 °C
     - −40.222 °C
     - −0.060 °C
     - −0.058 °C
     - +0.117 °C
   * - ss, sample 5
     - 105 / 105
     - −39.931 °C
     - −39.852 °C
     - −0.080 °C
     - −0.078 °C
     - +0.116 °C

The residue and the step ratio agree within 0.002 °C, so the transistors'
steps barely depend on the state, and the reading rests on the mean charge
that each kind of cycle moves. Against the error model the five ss samples
lie within −0.080 to −0.060 °C, against −0.107 to +0.117 °C from the ideal
balance, because the model carries each sample's capacitor ratio with the
network's wiring, OTA gain and CDS residue. Every ss run reads 0.06 to
0.08 °C below the error model. With the modulator from its schematics the
CI run of revision 12a993e gave −0.016 °C at ss and −0.046 to +0.023 °C on
its samples, and a diagnostic ss run with the network from its schematic
and the other leaves extracted gave −0.084 °C, so the shift comes from the
extracted OTA, CMFB and comparator. The transistors' whole state gain is
+246, −806 and −235 ppm at tt, ss and ff with the INT switch's charge,
which the model does not carry (model_int_switch on the pending list),
against the model's finite-gain loss of −607 ppm at tt and −689 ppm at ss.
At reltol = 1e-3 the reading at tt is −0.002 °C (``make tolerance``),
0.026 °C from the reading at 1e-4, which gives the size of the solver's
own share (0.014 °C on the schematic modulator). Before the V_BE switches on VEL were split,
the transistors read +0.308 °C above the ideal balance at ff, 125 °C,
outside the ±0.15 °C of conversion_fine, which a count of 2.4 °C could not
show (section 5). With the mismatch samples of an earlier circuit, one
sample counted one below the model while its fine reading lay only
0.015 °C below, so such a count difference is quantization and not an
error of the transistors.

2.10 Network layout
-------------------

st_sc_network is drawn by layout/st_sc_network.tcl, a Magic script that
places the kit's generated MIM units and switches and wires them on metal1
to metal5. The block is 148.11 × 165.38 µm, 24495 µm² as signoff prints
it (st_sc_network.area_um2).

The core holds 8 columns by 8 rows of units at the generator's pitch of
14.09 × 12.63 µm, the 52 units of the two halves and 12 dummies. A ring of
36 units surrounds it, of which the four VEL and VER reservoirs stand in
the bottom row and the other 32 are dummies. A dummy has both plates on
VSS. The two halves alternate as a checkerboard, and N is P mirrored
about the vertical centre line. The core is shown below from the top row
down, with the half as a suffix (D for ΔV_BE, B for V_BE, T for trim, I
for C_INT, X for a dummy). The ring's bottom row, under the first two and
the last two columns, holds the reservoirs on VEL, VER, VER and VEL.

::

   In Ip In Ip In Ip In Ip
   Ip In Ip In Ip In Ip In
   X  X  X  X  X  X  X  X
   X  Dn Dp Dn Dp Dn Dp X
   Dn Dp Dn Dp Dn Dp Dn Dp
   Tp Dn Dp Bn Bp Dn Dp Tn
   Dn Dp Dn Dp Dn Dp Dn Dp
   X  Dn Dp Dn Dp Dn Dp X

Each V_BE unit sits next to the centre of the sampling rows, and the
sixteen ΔV_BE units of its half form eight pairs point-symmetric about it,
so a linear gradient in either axis leaves the 16:1 ratio unchanged. The
checkerboard gives no unit a neighbour of its own half on any side. The
capacitance between a summing node and a bottom plate is then only each
unit's own wiring (its bottom plate's metal4 strip beside its top plate,
and the summing lines that pass its edges), which is the same for the
V_BE unit as for every ΔV_BE unit. N's sampling units are drawn mirrored,
with the strip on the left, so that each strip faces a strip of the other
half and not its top plate. With every strip on the right, the four
ΔV_BE units of P beside the ring or a dummy on their right coupled nothing
into SUMN, and N's ΔV_BE group saw less of P than N's V_BE unit did
(section 5).

C_INT fills the top two rows, above the row of dummies. Its bottom plates
float from the end of one PHI2 to the start of the next, while INT is
open, and charge that a moving sampling plate couples onto them in that
interval stays in the held state (section 5). The dummy row keeps every
sampling unit away from C_INT. C_INT's centroid is not that of the
sampling units, which does not matter because C_INT sets the integrator's
gain and not the charge ratio that the count reads. The reservoir units
are as large as the dummies they replace in the ring, and their top
plates leave on metal4 in the gap to their left, which no sampling unit
borders.

The summing lines run in metal5 along the gaps between rows, SUMP in every
second gap and SUMN in the others, so that neither crosses a top plate of
the other half. Each unit reaches the line of its own half, above or below
it, through a short metal5 stub over its own top plate. The stub is the
same on every unit, mirrored from one row to the next and between the
halves. SUMP's bus runs down outside the left side of the ring and SUMN's
outside the right, and each drops to metal3 beside the UG and reset
switches of its half.

Every bottom plate has a via2 on the margin beside its strip and a metal2
jog under the plate to one of up to six metal1 trunks under its column.
The two C_INT trunks take the first places of every column, with the VSS
trunk beside them up to the dummy row, so they pass under the sampling
units of both halves alike and lie next to no plate trunk. P's jogs run
away from them, and N's mirrored jogs cross both. The trunks run under
the bottom row of the ring into a channel of metal3 lines, one for each
plate net, where VSS lies between the C_INT lines and the sampling lines.
The plate covers its own jog and the trunks, so the summing nodes see none
of them.

The 24 switches form one row below the plate channel, P's under the left
half and N's under the right, three between the trunks of each column and
the groups in mirrored order. Plate strips rise on metal2 to the plate
channel, and sources and gates fall to a second channel below the row
(VEL, VER, VSS, OUTP, OUTN and the ten controls), whose left ends carry
the ports. The summing nodes therefore meet the drive lines only across
the switch row. Each V_BE series pair joins its middle node on metal1, and
the hold device reaches it on metal2. A p-tap strip runs above the row and
is tied to both VSS lines.

The sign-off of the drawn block, from ``signoff run
signoff/st_sc_network.toml``, is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against xschem/st_sc_network.sch
     - 80 devices (56 MIM units, 24 switches) and 19 ports match, the 44
       dummies dropped
   * - Extracted wiring capacitance
     - 1872 fF in 234 capacitors. Between the plates of each sampling unit
       11.81 fF (ΔV_BE, mean of 16) and 11.83 fF (V_BE) in both halves.
       SUMP to SUMN 70 fF, SUMP to VSS 110 fF, SUMN to VSS 82 fF, each
       summing node to its C_INT plates 96 fF
   * - Charge ratio of the ΔV_BE group to the V_BE unit against 16 (row
       sampling_ratio, ±0.1 %)
     - +0.008 % (tt), +0.007 % (ss), +0.011 % (ff), extracted, P half
   * - Coupling of a group's move into the C_INT plates, INTP less INTN
       (held_group_ff, held_vbe_ff, no row)
     - +0.039 fF (ΔV_BE) and −0.006 to −0.008 fF (V_BE) per volt of P's
       plate step, extracted

The sc_ratio bench holds SUMP and SUMN at 0.65 V with VEL at 0.60 V and
VER at 0.80 V. It moves the ΔV_BE plates between VEL and VER, and then the
V_BE plates between VEL and VSS, through the switches with the steering's
levels, and integrates the current of each held node. On the schematic
(``signoff sim signoff/st_sc_network.toml sc_ratio --corner tt,ss,ff
--schematic``) the ratio is 16 within 0.003 % at every corner. The
extracted network (``signoff run signoff/st_sc_network.toml``) reads
+0.007 to +0.011 % for P and +0.005 to +0.007 % for N. What is left is
the wiring. SUMP sees 11.81 fF of each of its own ΔV_BE units and 0.46 fF
of each ΔV_BE unit of N, whose plates move the other way, against 11.83
and 0.50 fF of the V_BE units.

The bench also holds the C_INT plates at 0.65 V with INT open and
integrates their currents. held_group_ff and held_vbe_ff are the charge
that each move puts on INTP less that on INTN, per volt of P's plate
step, and they include the switches' controls. Matched wiring gives zero.
Before C_INT moved to the top rows they read 25.16 and 1.98 fF at every
corner (the same command on the former layout script).

Under the kit's MIM mismatch of 0.0047/√(area in µm²), 0.043 % a unit,
five fixed-seed samples at tt (``make sc-ratio-mismatch``, extracted) read
−0.030 to +0.066 % for P and −0.040 to +0.039 % for N. The mismatch alone
gives the ratio a sigma of about 0.044 %, so the ±0.1 % of the row bounds
the layout and not every die.

The extracted network holds 100 MIM instances (44 of them dummies with
both terminals on VSS), the 24 switches and 234 wiring capacitors, against
56 units, 24 switches and 10 estimated wire loads in the schematic. It
adds no node. The following table lists the whole-sensor benches that the
network feeds at tt, with the schematic network and its estimated wire
loads (before) and with the extracted network of the former floorplan
(after), from ``signoff sim signoff/spread_tamer.toml BENCH --corner tt``.
The front-end is extracted in both, and the OTA, CMFB and comparator are
schematics.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Schematic network
     - Extracted network
   * - integrator_state_gain (integrator_cycles)
     - +357.7 ppm
     - −156.8 ppm
   * - VEL dip in PHI1 / PHI2
     - 62.6 / 164.9 mV
     - 80.6 / 129.2 mV
   * - VER dip in PHI1 / PHI2
     - 115.9 / 40.8 mV
     - 75.8 / 13.5 mV
   * - VEL error 4 µs into PHI1 / PHI2
     - −2.08 / +2.05 µV
     - −2.57 / +0.99 µV
   * - Differential unity-gain frequency in PHI1 / PHI2 (ota_loop)
     - 1.383 / 0.949 MHz
     - 1.175 / 0.776 MHz
   * - integrator_margin / cmfb_margin (ota_loop)
     - 97.0 / 78.8°
     - 95.8 / 80.1°
   * - Settling error 4 µs into PHI2, bs = 0 / bs = 1 (ota_loop)
     - 0.26 / 2.97 ppm
     - 0.06 / 10.1 ppm
   * - CDS residue (cds_offset)
     - −0.03 µV
     - −0.88 µV
   * - ota_gain (ota_gain)
     - 73.75 dB
     - 73.75 dB

The unity-gain frequencies fall by about 15 %, because each summing node
now carries each unit's 11.8 fF of wiring, its lines to VSS and the 68 fF
to the other summing node, against the 10 fF of the schematic's estimate.
The cost of a transient was read on the integrator_cycles deck (13 cycles,
tt) that signoff wrote, with ``rusage all`` added, run by plain ngspice
one deck beside the other. Its figures agree with signoff's runs within
0.3 µV. The extracted network takes 9764 time points (633 rejected) and
24628 Newton iterations, against 9195 (433) and 23316 with the schematic,
6 % more. The conversion transient with every drawn leaf extracted is
counted in section 2.7.

Once the OTA, CMFB and comparator were drawn as well, the conversion's
fine reading at tt lay +0.152 °C from the error model (``signoff sim
signoff/spread_tamer.toml conversion --corner tt --samples 0``, every
drawn block extracted), against +0.017 °C with the schematics
(section 2.9), while the count still equalled the model's. The steps of
the held state showed why. A deck kept in build/ only ran st_bias and the
modulator for a reset and fifteen cycles with BS forced into the steering
in the pattern of a conversion near μ = 0.52, with some repeated bits, and
read the held state 50 ns before PHI2 falls, as measure/residue.py does.
Its mean steps at tt, with the front-end, OTA, CMFB and comparator
extracted, are listed in the following table by the bit of the cycle
before.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step (mV)
     - Schematic network
     - Former floorplan
     - Present floorplan
   * - bs = 0, after bs = 1 / after bs = 0
     - 168.353 / 168.380
     - 168.750 / 167.741
     - 168.489 / 168.493
   * - bs = 1, after bs = 0 / after bs = 1
     - 156.130 / 156.163
     - 156.466 / 155.474
     - 156.276 / 156.286

A bs = 1 cycle leaves the V_BE plates on VSS and VEL, and a bs = 0 cycle
leaves the ΔV_BE plates on VER and VEL, for the next PHI1 to put back.
The C_INT plates float from PHI2 to PHI2, so the coupling of those plates
onto them moved the next held state by about +0.5 mV after a bs = 1
cycle and −0.5 mV after a bs = 0 cycle. Near μ = 0.52 nearly every bs = 0
cycle follows a bs = 1 cycle, and some bs = 1 cycles follow another, so
the loop's bs = 0 steps came out 0.5 mV larger and its repeated bs = 1
steps 0.5 mV smaller than the capacitors give. The count and residue read
about 0.13 °C high with the capacitor ratio itself unchanged. The former floorplan put each C_INT unit of the outer rows and
columns beside ΔV_BE units of the other half, ran the plate trunks under
the C_INT units of the bottom row, and placed the DP line beside the INTN
line in the plate channel. With the twelve capacitors between the C_INT
plates and the sampling plates deleted from its extracted netlist, the
two steps of each kind agreed within 0.02 mV. The error model cannot
carry this, because it is wiring and not a property of the circuit, and
sc_ratio now prints it (held_group_ff, held_vbe_ff).

The fine readings and the state gain with every drawn block extracted,
before and after the change of floorplan, are listed in the following
table, from ``signoff sim signoff/spread_tamer.toml conversion --corner
tt,ff -j 2 --samples 0`` (--corner ss alone for ss) and ``signoff sim
signoff/spread_tamer.toml integrator_cycles --corner tt,ss,ff``. The
former floorplan's ss and ff readings come from the same command run
before the change. Every count equals the model's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Former floorplan
     - Present floorplan
   * - fine_error_c, tt / ss / ff
     - +0.152 / +0.036 / +0.185 °C
     - +0.034 / −0.063 / +0.117 °C
   * - fine_rise_mv / fine_fall_mv at tt
     - 168.754 / 156.406
     - 168.492 / 156.288
   * - integrator_state_gain, tt / ss / ff
     - −260.7 / −1184.2 / −1043.5 ppm
     - +245.5 / −806.2 / −235.1 ppm

These fine readings were taken while the error model still read the
network's MIM units alone. With the network's wiring added to the error
model (section 3.6), the CI run of revision f550bcb reads +0.025, −0.066
and +0.097 °C (section 2.9). The readings above lie within 0.02 °C of
those with the schematics at tt and ff. At ss the present floorplan reads −0.063 °C against −0.016 °C
with the schematics. The same run with the network from its schematic and
every other drawn block extracted, from a configuration without the
network's layout key kept in build/ only, reads −0.084 °C, so that shift
comes from the other drawn blocks and not from the network. Over the
five fixed-seed mismatch samples at ss (``signoff sim
signoff/spread_tamer.toml conversion --corner ss --samples 5 -j 3``,
present floorplan) every count is 105, the model's, and the fine readings
lie between −0.073 and −0.057 °C. The former
floorplan missed the ±1000 ppm of integrator_state_gain
at ss and ff once the OTA and CMFB were extracted. The idle cycles of that
bench move no plate, so that change comes from the C_INT plates' other
wiring (INTN to INTP 69 fF against 18 fF, each plate to VSS 104 and
121 fF against 73 and 82 fF), which was not analysed further. At tt with
the present floorplan, integrator_cycles reads VEL dips of 87.7 / 121.0 mV
in PHI1 / PHI2, ota_loop a differential unity-gain frequency of 1.045 /
0.655 MHz and margins of 93.7° (integrator) and 79.0° (CMFB), and
cds_offset a residue of −0.72 µV (``signoff sim signoff/spread_tamer.toml
integrator_cycles ota_loop cds_offset --corner tt -j 2``).

The error model's own deck does not yet read the extracted network
correctly. It takes each capacitance from the 100 kHz current into the
held summing nodes with VEL and VER both driven, so every wiring path
from VEL and VER to a summing node counts towards the group that is
switched in. From the extracted network it reads α = 15.636 (present
floorplan) and 15.573 (former), against 15.9995 from the schematic
network, and the model's error at tt after trim becomes +2.868 °C and
+3.459 °C against −0.264 °C (``make model-check CORNER=tt``, extracted,
and the model bench at tt and 1.60 V on the configuration without the
network's layout key, schematic). The V_BE units read 272.2
and 268.5 fF there, about 10 and 7 fF more than their own plates and
wiring.

2.11 OTA and common-mode feedback layout
----------------------------------------

st_ota is drawn by layout/st_ota.tcl in the manner of the front-end. Every
device is a generated pfet_01v8_lvt or nfet_01v8_lvt without its own guard
ring. The devices stand in rows, each row with its metal3 tracks below it,
one for every net of the row, and every source, drain and gate bar drops
onto its track on a metal2 strap. The tracks reach metal2 trunks at the two
sides of the block. The block is 84.16 × 101.94 µm, and ``signoff run
signoff/st_ota.toml`` gives st_ota.area_um2 = 8579 µm².

The rows run, from the bottom, bias NMOS, NMOS sinks, NMOS cascodes, input
pair, PMOS cascodes (with the VP2 diode beside them), PMOS sources, tail
with the PMOS bias, and the unit stack. The signal rows are centred on one
axis, with path A (FA, TA, OUTN) on its left and path B (FB, TB, OUTP)
mirrored on its right. Each track runs equally far to both sides of the
axis, and the trunks of FA, OUTN and TA mirror those of FB, OUTP and TB,
so both outputs cross the same wiring.

The input pair is one row of 26 units of two 10/0.85 µm fingers around a
drain, placed at the pitch where neighbouring units share their source
column. Units 1 to 24 run A B B A six times (A is MP1 on INP), so both
devices have their centroid at the centre of the row, and the two end
units are dummies on TAIL. The A gates join on a bar above the row and the
B gates on a bar below it, each through stubs from its own pads only. The
pair has its own n-well on TAIL, tapped along both bars, 2.3 µm from the
VDD well of the PMOS rows.

The NMOS sinks (MNS, two 4/4 µm halves each), the NMOS cascodes (MNC, two
3/6 µm halves) and the PMOS sources and cascodes (MPS and MPC, two 2/2 µm
halves) each form a row of islands D A B B A D with a dummy at each end.
The halves of the left and right side are mirror images, so each device
has one half of either orientation. The tail is one 2/2 µm device of 14
fingers and the unit stack four 4/20 µm devices that share their diffusion,
as in the front-end. Every NMOS row has a p-tap strip below it and every
PMOS row an n-tap strip, each tied to its supply trunk.

The schematic gives MNS, MNC and MPC two fingers (nf = 2), as drawn, because
the model bins by finger width. With one finger each, the schematic read
73.8 dB of gain at tt against 71.8 dB for the extracted OTA, and the same
schematic with two fingers reads 71.8 dB (``signoff sim signoff/st_ota.toml
ota_alone --corner tt --schematic``).

The extracted netlist holds 102 transistors, dummies included, and 117
capacitors, with 1153 fF of wiring capacitance (st_ota.wiring_fF). Of this,
430 fF lies between VDD and VSS and 108 fF between TAIL and VSS. OUTP
carries 33.7 fF and OUTN 36.7 fF, FA 102 fF and FB 94 fF.

The bench ota_alone holds INP and INN at 0.65 V common mode and the outputs'
common mode at 0.62 V with a difference amplifier of kit transistors onto
CMC. Its inputs are two parallel pfet_01v8_lvt gates on OUTP and OUTN
against two on the 0.62 V reference, with an nfet mirror load. A resistive
common-mode sense cannot be used, because the OTA's outputs have about
100 MΩ of output resistance and any practical res_high_po would lower the
gain it measures. The bench first finds the differential input at which the
outputs balance, and reads the operating point and the 1 mHz gain there.

The sign-off of the drawn OTA, from ``signoff run signoff/st_ota.toml``, is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against xschem/st_ota.sch
     - match, 31 devices and 21 nets in netgen's count
   * - Extracted wiring capacitance
     - 1153 fF
   * - Differential DC gain (row ota_alone_gain, at least 66 dB)
     - 71.81 dB (tt), 71.44 dB (ss), 71.05 dB (ff), extracted

Over five mismatch samples at tt (``make ota-offset``, extracted), the input
offset lies between −0.86 and +1.70 mV with a standard deviation of
1.01 mV, and the gain between 71.08 and 72.35 dB.

st_cmfb is drawn by layout/st_cmfb.tcl with the same rows, tracks and
trunks, OUTP's side left of the axis and OUTN's side its mirror image. The
block is 91.26 × 85.16 µm, and ``signoff run signoff/st_cmfb.toml`` gives
st_cmfb.area_um2 = 7772 µm².

The rows run, from the bottom, the two followers with the VB replica MNR
between them, the twelve switches, the switched and sense capacitors, the
decoupling capacitors with R1, and the unit stack. The four 14 × 14 µm
plates stand in one row as CSA1, CSB1, CSB2 and CSA2, so the A and B sets
share one centroid, and the 3.4 × 3.4 µm sense capacitors CC1 and CC2 stand
at its two ends. The right half of the row is mirrored, so each bottom
plate's via column lies on the outer side of its plate on both halves.
Every plate reaches its track on a metal4 drop, and no other metal3 comes
within 1.3 µm of a plate.

The switches stand in one row of three groups: OUTP's four (MSB4, MSB1,
MSA1, MSA4) on the left, the plate switches of MA and MB (MSA6, MSA3,
MSB3, MSB6) about the axis, and OUTN's four mirrored on the right. A
1/0.15 µm switch has its two columns 0.44 µm apart, too close for two
straps side by side, so the column towards the outputs, VCM, CMC or VB
drops to a track below the row and the column on the capacitor plate rises
to a track above it. Each gate leaves its bottom pad sideways to its phase
track.

R1 is fourteen res_high_po_0p35 segments of 17.5 µm in series between two
dummy segments on VSS, with both ends at the top, and stands between CDC
and CDB below the unit stack.

The extracted netlist holds 43 devices (16 resistor segments with the two
dummies, 8 capacitors and 19 transistors) and 160 capacitors, with 528 fF
of wiring capacitance (st_cmfb.wiring_fF). OUTP carries 45.4 fF and OUTN
45.9 fF, OA1 31.9 fF, OA2 33.6 fF, and OB1 and OB2 33.0 fF each. Each plate
pair (MA to OA1, for instance) picks up about 19 fF of wiring between its
two nodes.

The bench cmfb_sense drives OUTP and OUTN through 1 kΩ, clocks PHI1 and PHI2
at 100 kHz as in a conversion, and loads CMC with the two sinks of the OTA.
It reads CMC at the end of PHI2 ten cycles after a 50 mV step of the output
common mode, and again ten cycles after a 100 mV differential step. Once
the plates settle, CMC = V_oc − (VCM − VB) for any ratio of the plates to
the load on CMC, so the sense gain is set by the plates against the
parasitic capacitance C_p of MA and MB to fixed nodes, C_S / (C_S + C_p),
which is 1 on the schematic. The row allows 0.95 to 1.05. A plate on the
wrong node, or a switch that never closes, leaves the capacitive division
of CMC's load, about 0.6. A differential step moves CMC by
(C_1 − C_2) / (2 (C_1 + C_2)) of it, zero for matched plates. The bench
prints it beside the row, and 0.01 of it would be 3 mV of common mode at
the OTA's ±0.3 V of swing.

The sign-off of the drawn CMFB, from ``signoff run signoff/st_cmfb.toml``,
is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against xschem/st_cmfb.sch
     - match, 36 devices and 19 nets in netgen's count
   * - Extracted wiring capacitance
     - 528 fF
   * - Sense gain (row cmfb_sense_gain, 0.95 to 1.05)
     - 0.9812 (tt), 0.9830 (ss), 0.9779 (ff), extracted
   * - Differential to common mode (printed by the bench, no row)
     - 0.00104 (tt), 0.00085 (ss), 0.00147 (ff), extracted

On the schematic the sense gain is 0.9947 to 0.9999 (``signoff sim
signoff/st_cmfb.toml cmfb_sense --corner tt,ss,ff --schematic``). The
extracted 0.98 corresponds to about 2 % of parasitic capacitance on MA and
MB against the plates, and VCM − VB does not move with the step.
Over five mismatch samples at tt (``make cmfb-rejection``, extracted) the
sense gain lies between 0.9812 and 0.9814 and the differential to common
mode between 0.00082 and 0.00109.

2.12 Comparator layout
----------------------

st_comparator is drawn by layout/st_comparator.tcl, a Magic script that
places the kit's generated devices and wires them on metal1 to metal3. The
block is 45.70 × 21.05 µm, and ``signoff run signoff/st_comparator.toml``
reports 962.0 µm² (st_comparator.area_um2).

Every device but the input pair stands in a column that holds a pfet above
a routing channel and an nfet below it on one gate net, so one metal1 line
through the channel carries the gate of both. A diffusion strip on a signal
net leaves its device on the side away from the channel and turns into a
metal2 lane of its own beside the device, which runs to the net's metal3
track in the channel. Strips on VDD and VSS run straight to the rails, which
lie over an n-tap strip at the top and a p-tap strip at the bottom. The
stack nodes of the NAND gates (SA1, SN1, SN2, RN1, RN2, SB1 and SB2) join
neighbouring nfets in metal1 under the row and have no track.

The columns are mirrored about the axis of the input pair, with each net
exchanged for its partner (ON and OP, XP and XN, SET and RESET, SN and RN,
QI and QBI). From the axis outwards they hold the XP precharge with one half
of the tail switch, the cross-coupled pair, the ON precharge, the SET
inverter, the three columns of the SN gate, the two of the QI gate, the CLR
inverter and the QB output inverter. The right half is the mirror image,
with the third column of the QBI gate in place of the CLR inverter. The tail
switch is split into two 1/0.15 µm halves under the two X precharge
devices, which share their gate STROBE. Q and QB leave the two outer
columns on identical lanes.

The input pair is a cross-quad of two nfet_01v8_lvt rows of nf = 6 with
1.5 µm fingers. From the left, the top row holds a dummy, two fingers of
MIP, two of MIN and a dummy, and the bottom row has MIN ahead of MIP. Both
devices thus have their centroid at the centre of the quad, and the quad is
its own mirror image with MIP and MIN, XP and XN exchanged, as is the latch
above it. The dummies have gate, source and drain on TAIL, so LVS drops
them, and a metal1 ring of TAIL joins the tail strips of both rows. The
gates are contacted only in the gap between the rows, where the bars of MIN
cross in metal1 and those of MIP in metal2. The drains of the top row rise
through vias in the middle of the strip. Those of the bottom row leave
downwards and turn out in metal2 to lanes beside the quad, so XP and XN
each have one lane on either side of the axis.

The channel has twelve rows of tracks at a 0.7 µm pitch. Mirror partners
whose tracks stay on their own side of the axis share a row, so their
tracks are mirror images (SET and RESET beside TAIL in the lowest row, SN
and RN in the tenth). XP and XN, ON and OP cross the axis and cannot share
a row. Each of these pairs takes two rows between two full-width tracks of
CLRB, which stays high while the comparator decides, and every lane of one
also runs past the other's track, so both have the same neighbours.
STROBE has one row above these, and QI and QBI take the top two rows.

A first arrangement with an ABBA pair from one nf = 4 device and tracks
packed by their span missed the decision row with an offset of 8.1 mV, and a
second one with ON and OP between two STROBE tracks coupled 3.3 fF of STROBE
onto each of them (section 5). On the schematic, 1 fF added by hand from XP
to VSS moves the decision bench's offset from 0.09 to 8.9 mV, so the layout
has to keep XP and XN, ON and OP equal to a few hundredths of a fF. The
extracted wiring of the partner nets, from ``signoff extract
signoff/st_comparator.toml st_comparator``, is listed in the following
table. Of the block's 133.1 fF, 29.0 fF lie between VDD and VSS, and CLRB
carries 24.6 fF with its three tracks. QI and QBI carry about three times
the 5 fF that the schematic estimated, which the conversion transient needs
on these nodes (section 2.1). With MIN's gates crossing in metal1, the
crossing's coupling to XP and XN makes up for the rest of the block, and XP
and XN differ by 0.004 fF. The other way round XN carried 0.05 fF more,
and the offset was −0.31 mV at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Nets
     - Left
     - Right
   * - ON, OP
     - 11.31 fF
     - 11.28 fF
   * - XP, XN
     - 8.16 fF
     - 8.16 fF
   * - SET, RESET
     - 5.01 fF
     - 5.01 fF
   * - SN, RN
     - 7.18 fF
     - 7.17 fF
   * - QI, QBI
     - 15.20 fF
     - 14.72 fF
   * - QB, Q
     - 2.20 fF
     - 2.20 fF

The sign-off of the drawn block, from ``signoff run
signoff/st_comparator.toml``, is listed in the following table. The row's
bench, benches/comparator_decision.sp, drives the comparator as the whole
sensor's comparator bench does (0.65 V common mode, a 200 ns strobe every
10 µs, 1 kΩ and 2 pF at each input, 10 fF on Q and QB). It checks Q and QB
13 times: a strobe under CLR, decisions at +1 and −1 mV 100 ns into the
strobe, their holds after the input has turned between strobes, and a
clear between strobes with its hold.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS against xschem/st_comparator.sch
     - 43 devices and 8 ports match
   * - Extraction
     - 54 devices and 157 capacitors, 133.1 fF of wiring
   * - Wrong decisions, clears and holds (row decision_errors, 0)
     - 0 (tt), 0 (ss), 0 (ff), extracted

The same bench then finds the offset on a ramp of 0.2 mV steps. It reads
0.09 mV at tt, ss and ff on the extracted block (``signoff sim
signoff/st_comparator.toml comparator_decision --corner tt,ss,ff``), as on
the schematic at tt. ``make comparator-offset`` records ten mismatch samples
at tt on the extracted block, whose offset spreads over −10.3 to +8.1 mV
with σ = 5.7 mV. With 30 samples the extracted block gives σ = 5.1 mV and
the schematic 3.9 mV (the same command with ``--samples 30`` and with
``--schematic``). The samples differ between the two netlists, because
ngspice draws in the order of the devices. The schematic's netlist run by
hand over the same 30 seeds, with each net's extracted capacitance added as
one capacitor to VSS, gives 5.5 mV, so the rise comes from the wiring's load
on the latch and not from the drawing of the pair.

At 0.5 V common mode and ss, −40 °C (``--corner ss --at input_cm=0.5``)
the ramp reads −2.5 mV on the extracted block, with 10 wrong checks, and
−1.3 mV on the schematic, whose decisions at ±1 mV are still right. The
offset there depends on the run of decisions before it, which the ramp
and the alternating steps of the bench differ in. The sensor's common mode
is 0.65 V, where every check is right at all three corners.

The whole sensor's comparator benches before and after the comparator's
layout key in signoff/spread_tamer.toml, each from ``signoff sim
signoff/spread_tamer.toml BENCH --corner tt``, are listed in the following
table, on the schematic with and without its former wire loads (CW1 to
CW10) and on the extracted block. The steering bench does not instantiate
the comparator, and its figures are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - Schematic, wire loads
     - Schematic
     - Extracted
   * - Offset (comparator)
     - 0.09 mV
     - 0.09 mV
     - 0.09 mV
   * - Delay at 1 mV (comparator)
     - 1.66 ns
     - 1.29 ns
     - 3.10 ns
   * - Idle current (comparator)
     - 0.13 nA
     - 0.13 nA
     - 0.25 nA
   * - Mean supply current (comparator)
     - 7.2 nA
     - 6.0 nA
     - 13.1 nA
   * - Wrong clears (comparator)
     - 0
     - 0
     - 0
   * - Peak kickback (comparator_kickback)
     - 0.56 mV
     - 0.58 mV
     - 0.55 mV
   * - Wrong decisions (comparator_kickback)
     - 0
     - 0
     - 0

The conversion transient with every drawn leaf extracted is counted in
section 2.7. The comparator bench's own 1.7 ms transient, rerun by hand from its run folder
with ngspice's rusage, takes 47443 time points and 126236 iterations on the
extracted block against 48356 and 135717 on the schematic with its former
wire loads.

3. Error model
==============

3.1 Structure
-------------

The error model in model/ follows the signal from the bias loop to the
reading, one module a block. pnp.py holds the kit's Gummel-Poon law for one
pnp_05v5_W3p40L3p40 unit, with xti tied to the unit's I_S draw, the
base-current leakage term, the knee current and the temperature terms of the
emission coefficient. bias.py solves the loop

.. math::

   V_{EB}(Q_1, I) + I R_1 = V_{EB}(Q_2, I_2) + I_{B2} R_2 + V_{OS}(T),
   \qquad I_2 = r(T)\,I - \frac{V_B}{R_3}

at each temperature, where r(T) is the measured ratio of Q2's source stack
to Q1's, V_OS(T) the op-amp's measured offset, and every resistor is a chain
of segments whose bodies carry the kit's tc1 and tc2 about 30 °C and whose
heads carry none. core.py gives QL and QR their copies of the unit current
through the measured core ratios at that temperature, takes off the current
that the sampling network draws from VEL and VER, and derives V_BE and ΔV_BE
from each unit's own I_S, xti and β. profile.py holds these figures against
temperature, linear between the measured points, and in its logarithm for
the network's leakage. modulator.py converts through the bit-true loop with
the measured α and trim weight, the state loss of the OTA's finite gain,
the charge that CDS leaves in every cycle and kT/C noise from a fixed seed. readout.py holds
T = A·μ + B + C·(μ − μ_30)², whose curvature term is zero at the trim
temperature.

3.2 Parameters from block simulations
-------------------------------------

The command bench benches/model.py writes one deck for each run, holding
st_bias with the extracted front-end, st_sc_network and st_ota with
st_cmfb, so that every parameter belongs to the one mismatch sample that
ngspice draws in that deck. Operating points at 30 °C, first at 1.80 V and
then at the run's supply, give each PNP unit's emitter current and model
card, the resistor bodies and heads and V_A − V_B. The OTA runs in unity
gain with CMC at its settled value for its offset and its gain at 1 Hz.
Eight ac analyses at 100 kHz give the capacitance of each sampling group,
C_INT and the summing node, as each moves in operation. A sampling group is
read from the difference of the summing nodes' currents between its two
switch states with the input ports driven, and every other plate stays on a
port in both states. The wiring from VEL to a summing node, which both
states share, then drops out, and a plate of the other half that moves the
other way counts against the group. C_INT and the summing total take a
differential drive of the outputs and of the summing nodes. The earlier
analyses, one state a group with the other plates floating, were exact on
the schematic but read the extracted network's α as 15.575 (section 5).
The OTA's supply is then
switched off, the network is set to its PHI1 switches with its input ports
on followers of VEL and VER, and one operating point at each of −40, −20, 0,
30, 50, 75, 100 and 125 °C gives every unit's emitter current, V_A, V_B,
VEL, VER and the current that the network draws from each port. A second
sweep between those temperatures serves only the check of section 3.3.

From these points the model takes the bias ratio, the op-amp offset, the
core ratios and the network's load at each temperature. The points at the
run's supply are pinned to its 30 °C operating point, and the 1.80 V
parameters that the trim uses take the same points shifted to their own
30 °C values. Over the 20 samples at tt and 1.60 V the core ratio QR/5·QL
moves by −162 ppm on average between −40 and 125 °C with a σ of 1070 ppm,
and the op-amp offset by +0.08 mV, which the earlier model, holding the
30 °C values, did not see.

Every operating point is a converged DC solution. The deck gives nodesets
for the bias loop's nodes, reltol = 1e-6 and the KLU solver, and gmin
stepping over three decades then source stepping take over where direct
Newton fails. The bench fails the run when ngspice reports a failed source
stepping, a transient operating point or an iteration limit, and
model/blocks.py fails it when V_A − V_B at a temperature exceeds 5 mV or the
unit current is below 0.2 µA. The runs of ``make model-sources`` took 3.4 s
of one thread on average and 7.8 s at most with three at once beside other
work, against 15 s, with both signs of the residue and the second sweep of
section 3.3 (an earlier record on a slower machine gave 5.1 and 9.0 s
without them).

The offset left after CDS is not visible to a DC analysis. Every sampling
capacitor keeps its top plate on the summing node in both phases, so the
charge that CDS leaves (the summing node's move between the end of PHI1 and
the end of PHI2 on all of its capacitance, and the charge of the UG and INT
switches) lands on C_INT in every cycle, whatever bs. With a residue q in
V_BE-unit volts a cycle, a bs = 0 cycle moves the state by A + q and a
bs = 1 cycle by q − V_BE, so

.. math::

   \mu = \frac{A + q + g\,\bar{S}}{A + V_{BE}},
   \qquad
   \bar{S} = \frac{A - V_{BE}}{2} + q

with A = α·ΔV_BE, g the state gain and S̄ the mean held state. The
bit-true loop and the unquantized μ both use this law. The budget and the
model check once put q into the bs = 0 charge alone, (A + q)/(A + q + V_BE),
which lay 0.04 to 0.07 °C from the loop's law before trim.

A variant of the cds_offset deck with both network inputs at 0 V, so that
the V_BE units move no charge either, drove the switches as bs = 0 and as
bs = 1 cycles on the decks of samples 3 and 5 below. It gave +12.81 and
−8.94 µV a cycle in bs = 0 cycles and +12.58 and −10.15 µV in bs = 1
cycles, so the residue enters both kinds of cycle at about the same size.
It ran in plain ngspice with signoff's start-up file, and that deck is not
kept in the project.

``make cds-offset`` (benches/cds_offset.sp, schematic, tt, 10 samples)
integrates with both network inputs on VEL in bs = 0 cycles and takes the
signed drift of the held state from the first to the last PHI2. The drift
referred to ΔV_BE, on the ten samples drawn before the start-up's sink
changed the draw order, is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Sample
     - OTA offset
     - Residue a cycle
   * - 1
     - −2.30 mV
     - −1.7 µV
   * - 2
     - +0.81 mV
     - +10.1 µV
   * - 3
     - +0.81 mV
     - +12.8 µV
   * - 4
     - +0.72 mV
     - +2.5 µV
   * - 5
     - +1.67 mV
     - −8.3 µV
   * - 6
     - +1.24 mV
     - +5.1 µV
   * - 7
     - −3.05 mV
     - −5.1 µV
   * - 8
     - −1.23 mV
     - +1.9 µV
   * - 9
     - +0.22 mV
     - −7.5 µV
   * - 10
     - +2.38 mV
     - −4.0 µV

With the modulator extracted, the ten samples give −21.1 to +8.0 µV
(σ 9.4 µV, mean −7.3 µV, doc/records/cds_offset.txt), against −11.4 to
+6.0 µV on the schematic modulator of the same start-up. The mean shows a
systematic part that the drawn leaves add, and the largest magnitude now
exceeds the 20 µV that the error budget allots the residue. The former
draw's residue has a mean of −0.2 µV and a σ of 7.2 µV, and
it does not follow the OTA offset (samples 2 and 3 have the same offset
and 10.1 and 12.8 µV), so no law from the offset can stand in for a
sample's own figure. A transient of the integrator in the model's deck would cost more
than the run's 15 s, so every sample carries the largest magnitude of the
ten, 21.1 µV with the extracted modulator (12.8 µV before), and the bench
runs the trim and the error curve with each sign and keeps the sign whose
worst error lies further from zero. The
record of magnitudes that the model used before (−14.2 µV in every sample)
was taken before the V_BE switches were split and had no sign.

The load on VEL comes from the V_BE units' switches. In PHI1 the N half's
V_BE plate rests at VSS behind its open switch to VEL, and the P half's
plate sits on VEL behind its open switch to VSS, and the bs = 1 phase
mirrors this, so at the end of every phase VEL feeds about one and a half
open 4/0.15 switches at V_DS = V_BE. The deck measures it in the PHI1 state,
where it is 2.98 nA on average at ff, 125 °C (2.55 to 3.51 nA), 1.26 nA at
tt and 0.77 nA at ss. VER carries only the junction leakage of its switch
drains, 0.36 nA at 125 °C. The model lowers the emitter current of QL and QR
by these currents, which moves VEL by the core's own emitter resistance.

3.3 Model against its deck
--------------------------

At each temperature of the sweep the bench compares the model's V_BE and
ΔV_BE, without the network's load, with VEL and VER of the same operating
point, and takes both differences through the readout to a reading in °C.
At the sweep's own eight temperatures the model's ratio and offset profiles
are the sweep's values, so that comparison cannot see the interpolation.
The deck therefore runs a second sweep at −30, −10, 15, 40, 62.5, 87.5 and
112.5 °C, each between two fit points, which the model does not read, and
the bench compares the model there as well. The row model_check of the
project's own configuration holds the worse of the two within ±0.1 °C on
the accuracy row's 120 runs, a tenth of the stretch bound and a third of a
2048-cycle count.

``make model-sources`` gave −0.017 to +0.014 °C over both sweeps, with V_BE
within 0.009 mV and ΔV_BE within 0.007 mV. Between the fit points alone the
check lay within −0.015 to +0.015 °C, no larger than at the fit points, so
the linear interpolation of the ratios and the offset adds nothing that the
row can see. The model with the 30 °C currents and offset reached 0.0385 mV
of ΔV_BE at ss, about 0.17 °C at −40 °C, so taking them at each temperature
cut the check by a factor of about six in ΔV_BE and ten in °C. What is left
is nearly the same in every sample, so it lies in the model's laws rather
than in the sample's parameters.

``make model-check-ss`` (doc/records/model_check_ss.txt) runs 40 samples at
ss at 1.60 and 1.98 V, among them samples 22, 29 and 39, whose temperature
sweep once fell back to a transient operating point. All 80 runs
converged, the check stayed within +0.0115 to +0.0137 °C (+0.0107 to
+0.0137 °C between the fit points), and a run took 2.4 s of one thread on
average and 3.0 s at most.

3.4 Trim and error
------------------

The trim word of a sample is searched at 30 °C with the 1.80 V parameters,
from 8191-cycle conversions, and the word whose reading lies closest to
30 °C is kept. The error after trim is then taken from 2048-cycle
conversions at the run's supply every 5 °C from −40 to 125 °C, and the bench
prints the largest. The unquantized μ carries the finite gain's state loss
as g·(Q − V_BE)/2 over Q + V_BE, the loss of a first-order loop whose state
spreads evenly from −V_BE to the bs = 0 charge Q. The readout constants were
fitted once by ``make model-fit`` at tt, 1.80 V and without mismatch
(A = 608.99 °C, B = −288.97 °C, C = −13.92 °C, with the residue law
below). The fit leaves at most 0.05 °C from −35 to 115 °C, 0.07 °C at
−40 °C and 0.09 °C at 125 °C, where
the network's load grows faster than the quadratic term follows (0.06 °C
before the load was modelled).

The σ of each source over 20 samples at tt and 1.60 V, from
``make model-sources`` (doc/records/model_sources.txt), is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - σ
     - Mean
   * - Core V_BE at 30 °C
     - 0.40 mV
     - 619.0 mV
   * - Core ΔV_BE at 30 °C
     - 0.061 mV
     - 42.55 mV
   * - Core ratio QR / 5·QL
     - 1706 ppm
     - +261 ppm
   * - Core ratio's change from −40 to 125 °C
     - 992 ppm
     - −318 ppm
   * - Bias ratio Q2 / 5·Q1
     - 2611 ppm
     - −529 ppm
   * - Mirror QL / Q1
     - 3029 ppm
     - −395 ppm
   * - Bias op-amp V_A − V_B
     - 0.51 mV
     - −0.13 mV
   * - Its change from −40 to 125 °C
     - 0.04 mV
     - +0.08 mV
   * - Network load on VEL at 125 °C
     - 0.004 nA
     - 0.64 nA
   * - α
     - 0.004
     - 16.001
   * - OTA gain
     - 0.33 dB
     - 71.7 dB
   * - OTA offset
     - 1.8 mV
     - +0.08 mV
   * - Offset left after CDS (carried, ±21.1 µV)
     - 21.5 µV
     - +2.1 µV
   * - State gain a cycle (finite gain)
     - 23 ppm
     - −616 ppm

The CDS line holds only the sign that each sample kept (+21.1 µV in 11 of
the 20 samples), so its σ is that of the choice and not of a measured
spread.

The model's worst error after trim is −0.794 °C (ss, 1.60 V, sample 6),
from the 120 runs of ``make model-sources`` (model, tt, ss and ff at 1.60
and 1.98 V, 20 samples each, extracted front-end and modulator). The errors
of each corner lie within −0.767 to +0.507 °C at tt, −0.794 to +0.507 °C
at ss and −0.694 to +0.507 °C at ff. This is the one worst figure of the
model that the other documents quote. With the modulator from its
schematics and 12.8 µV of residue the worst was −0.767 °C; the front-end
draws first in the model's deck, so the extracted leaves leave the PNPs'
and sources' draws, which dominate, as they were. The 40 samples of
``make model-check-ss`` lie within −0.858 to +0.802 °C (−0.767 to
+0.802 °C with 12.8 µV), and on the draw before the start-up's sink they
reached −1.137 °C (sample 30 at 1.60 V), outside the stretch bound.

``make model-budget`` (model/budget.py, doc/records/model_budget.txt)
rebuilds each of the 120 samples from its run folder, which keeps the deck's
log, netlist and sweep and the residue's sign that the run kept, and takes
the error after trim with one source at a time and every other source at
its ideal value, less the error of the ideal sample itself. The ideal sample
has one mean PNP unit for all sixteen, exact ratios, no offset, α = 16,
infinite gain, no residue and no load, and keeps the sample's resistors and
the kit's laws. These errors are unquantized, with the real-valued trim,
and the quantization line is the 2048-cycle error of the run less the
unquantized error with every source. The worst and 3σ errors in °C over 40
runs at each corner (20 samples at 1.60 and 1.98 V) are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source, worst / 3σ
     - tt
     - ss
     - ff
   * - Ideal sample, its own error
     - −0.161 / 0.029
     - −0.094 / 0.029
     - −0.258 / 0.029
   * - QL/QR I_S and xti mismatch
     - −0.434 / 0.597
     - −0.417 / 0.574
     - −0.461 / 0.630
   * - Q1/Q2 I_S and xti mismatch
     - −0.028 / 0.041
     - −0.027 / 0.041
     - −0.028 / 0.041
   * - Core current ratios
     - −0.377 / 0.502
     - −0.423 / 0.564
     - −0.333 / 0.441
   * - Bias ratio
     - −0.024 / 0.029
     - −0.027 / 0.033
     - −0.021 / 0.025
   * - Bias op-amp offset
     - −0.112 / 0.155
     - −0.113 / 0.157
     - −0.113 / 0.152
   * - Capacitor ratio and trim unit
     - −0.065 / 0.101
     - −0.062 / 0.098
     - −0.064 / 0.101
   * - Offset left by CDS
     - +0.110 / 0.332
     - +0.110 / 0.318
     - +0.110 / 0.334
   * - Finite OTA gain
     - −0.058 / 0.007
     - −0.052 / 0.005
     - −0.064 / 0.008
   * - Network load on VEL and VER
     - +0.082 / 0.004
     - +0.090 / 0.004
     - +0.073 / 0.003
   * - Every source above at once
     - −0.632 / 1.053
     - −0.605 / 1.052
     - −0.667 / 1.043
   * - Quantization and integer trim
     - −0.248 / 0.376
     - −0.243 / 0.423
     - −0.268 / 0.402

The mismatch of QL and QR and the core current ratios lead, at 0.33 to
0.46 °C worst and 0.44 to 0.63 °C 3σ each, followed by the op-amp offset
and the residue of CDS at about 0.11 °C each. The capacitor ratio and the
network's load come next at 0.06 to 0.09 °C, and the finite gain, Q1 and
Q2 and the bias ratio each stay within 0.07 °C. This confirms the ranking
on which the element-matching and swap modes are planned. The residue's
3σ is that of a figure of ±21.1 µV whose sign each sample chose, not a
spread of the samples. The sources partly cancel, so every source at once
reaches 0.61 to 0.67 °C rather than their sum. With the modulator from
its schematics the capacitor ratio and trim unit line read +0.095 to
+0.100 °C; the extracted network's α of 16.001 turns it to −0.062 to
−0.065 °C.

``make model-long`` records the trim reading's own error, the unquantized
reading with the chosen word less 30 °C, at 0.048 °C at most, and the worst
errors over 8191 cycles at −0.645 °C (tt), −0.719 °C (ss) and −0.603 °C
(ff). The 8191-cycle reading at 30 °C lands 0.009 °C below 30 °C in 114 of
the 120 runs and 0.083 °C below in the other six, because a count stands
for a μ up to one count (0.074 °C) above it.

What the model leaves out is stated here. Settling and charge injection are
not modelled, and the per-cycle gain is the finite-gain part alone
(about −607 ppm at tt with the extracted modulator), while the transistors
show +246 ppm at tt with the INT switch charge (section 2.5, integrator_cycles
in the CI run of revision f550bcb). By the charge-balance model, 1000 ppm moves the
2048-cycle reading by at most 0.12 °C. Three attempts to take the INT
switch's part from the model's deck are described in section 5, and the
row model_int_switch stays on the pending list. The network's load is
measured in the PHI1 state alone and is held while VEL and VER settle. The
residue of CDS is the largest of ten transistor samples at tt with the
worse sign, not each sample's own, and a 3σ figure of the ten (22 µV) would
move the error by about 0.05 °C more. The kT/C noise of every cycle takes
the larger, bs = 0 spread. The readout was refitted with the present
residue law (``make model-fit``).

3.5 Resolution
--------------

ngspice has no periodic noise analysis, so the noise of the reading is an
estimate from .noise. ``make resolution`` runs benches/noise.sp, without
KLU, at tt, ss and ff. It takes the spectra of VER − VEL and VEL from
st_bias loaded by bare MIM capacitors, and the summing-node spectra of the
OTA, CMFB and network held in PHI1 and in PHI2 with noiseless copies of VEL
and VER. model/resolution.py turns each spectrum into the variance of its
samples at the phase ends, weighted by a charge-balance bitstream (ΔV_BE
samples add in bs = 0 cycles and subtract in bs = 1 cycles, and the OTA term
is PHI2 less PHI1), adds 18·kT/C_S a cycle, and refers the total to the
reading through 16·ΔV_BE + V_BE and A.

The σ of the 2048-cycle reading (``make resolution``, extracted
front-end, schematic modulator) is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Front-end
     - OTA
     - kT/C
     - Total
   * - tt
     - 0.030 °C
     - 0.012 °C
     - 0.006 °C
     - 0.033 °C
   * - ss
     - 0.039 °C
     - 0.013 °C
     - 0.005 °C
     - 0.042 °C
   * - ff
     - 0.019 °C
     - 0.013 °C
     - 0.006 °C
     - 0.024 °C

The front-end term is mostly flicker noise of ΔV_BE below 100 Hz, and
above 100 Hz it is only 0.004 to 0.005 °C. Noise below the sweep's 1 Hz
floor is left out, and so is the correlation between VEL and ΔV_BE. Every
segment of R1, R2 and R3 contributes noise in .noise (1.54, 0.85 and
0.12 µV rms on ΔV_BE at tt), and only the dummy segments with every
terminal on VSS are silent. Quantization, at 0.30 °C a count at 2048
cycles, stays the larger step.

3.6 Fine check against the model
--------------------------------

The conversion bench compares the transistors' fine reading (section 2.9)
with the error model's own unquantized reading for the same sample, VEL,
VER and trim word, so that the row conversion_fine_mismatch holds only what
the model leaves out. It prints the ideal charge balance's reading (α = 16,
no finite gain, residue or state gain) beside it as ideal_fine_c and
ideal_fine_error_c.

The model needs the sample's network ratios, OTA gain and CDS residue.
ngspice draws the mismatch in the order in which a deck reads its devices,
so a second deck (sample.sp in the run folder) begins exactly as the
transient's does, with the same includes and st_sensor as its first
device, and everything it adds comes after it. Its operating point must
give the transient's VEL and VER within 1 µV, or the bench fails. The deck
takes:

* The capacitance of every MIM unit of the network, found by the nets of
  its plates because the extracted network numbers its devices afresh,
  for α, the trim weight, C_INT and the summing capacitance. The wiring of
  each group is added to them. It comes from a third deck (network.sp),
  the network alone with every port on a source, which reads each group as
  the model's deck does (section 3.2) and subtracts its own MIM units. The
  wiring draws no mismatch, so it belongs to every sample.
* The OTA's offset and gain in unity gain, with PHI1 held high and CMC tied
  to its settled value as in the model's deck. A 1 nA ac current into the
  summing nodes crosses the closed UG switches, and the same current into
  the outputs does not, so the difference of the two ac runs moves the
  OTA's inputs and outputs by its gain alone.
* The residue, from a transient of six cycles with VER shorted to VEL and
  the strobe held low, so the comparator keeps bs = 0 from its reset, as
  the drift of the held state from the end of cycle 2 to the end of cycle 5.

The deck took about 7 s of one thread at tt, timed outside signoff. In the
conversion run at tt without mismatch (27 °C, 1.80 V) it gave α = 16.000, a
trim weight of 1.000, a residue of +0.03 µV and a gain of 73.72 dB, against
73.76 dB from the model's own deck at 30 °C. The same deck in plain ngspice
gave 71.7 dB, the difference that the note on the model deck outside
signoff in section 5 describes.

The two tables below were made on the circuit before the start-up's sink
and the gated latch, so their samples are other draws than today's, whose
readings section 2.9 lists. They show what the comparison with the error
model changes. The fine readings at ss, −40 °C, 1.60 V, from ``signoff sim
signoff/spread_tamer.toml conversion --corner ss --samples 5 -j 2``
(transistor level with the controller and the extracted front-end, trim
word 0), are listed in the following table in °C. The residue is the
sample's own from its deck, and the differences are the transistors less
the error model and less the ideal balance.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Run
     - Counts
     - Transistors
     - Model
     - Ideal
     - Residue
     - Less model
     - Less ideal
   * - ss
     - 105 / 105
     - −40.042
     - −40.026
     - −40.056
     - +0.03 µV
     - −0.016
     - +0.014
   * - ss, sample 1
     - 105 / 105
     - −39.384
     - −39.415
     - −39.363
     - −6.54 µV
     - +0.032
     - −0.021
   * - ss, sample 2
     - 105 / 105
     - −39.568
     - −39.567
     - −39.549
     - −7.69 µV
     - −0.001
     - −0.018
   * - ss, sample 3
     - 105 / 105
     - −39.829
     - −39.821
     - −39.886
     - +7.47 µV
     - −0.008
     - +0.057
   * - ss, sample 4
     - 105 / 105
     - −39.769
     - −39.750
     - −39.784
     - +3.26 µV
     - −0.019
     - +0.016
   * - ss, sample 5
     - 104 / 104
     - −40.811
     - −40.785
     - −40.835
     - −0.21 µV
     - −0.026
     - +0.025

Against the error model the five samples lie within −0.026 to +0.032 °C
(σ 0.022 °C), against −0.021 to +0.057 °C (σ 0.032 °C) from the ideal
balance. At −40 °C a residue of r moves the reading by
A·16·r/(16·ΔV_BE + V_BE), about 0.0076 °C per µV, so sample 3's residue of
+7.47 µV alone gives +0.057 °C of its reading against the ideal balance.
A sample that read +0.132 °C from the ideal balance would read
0.0076 °C per µV of its own residue lower from the error model, which
for a residue of +10 µV leaves +0.056 °C. Every transient took 280 to
317 s of ngspice's analysis time on this machine.

The same comparison at tt (27 °C, 1.80 V, trim word 0) and ff (125 °C,
1.98 V, trim word +100), from ``signoff sim signoff/spread_tamer.toml
conversion --corner tt,ff --samples 5 -j 2``, is listed in the following
table in °C.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Run
     - Counts
     - Transistors
     - Model
     - Ideal
     - Residue
     - Less model
     - Less ideal
   * - tt
     - 133 / 133
     - 27.097
     - 27.081
     - 27.086
     - +0.03 µV
     - +0.016
     - +0.011
   * - tt, sample 1
     - 133 / 133
     - 27.554
     - 27.541
     - 27.632
     - −6.82 µV
     - +0.013
     - −0.078
   * - tt, sample 2
     - 133 / 133
     - 27.050
     - 27.040
     - 27.088
     - −7.44 µV
     - +0.010
     - −0.038
   * - tt, sample 3
     - 133 / 133
     - 27.167
     - 27.152
     - 27.117
     - +8.53 µV
     - +0.016
     - +0.051
   * - tt, sample 4
     - 133 / 133
     - 27.453
     - 27.443
     - 27.443
     - +3.29 µV
     - +0.010
     - +0.010
   * - tt, sample 5
     - 132 / 132
     - 26.286
     - 26.279
     - 26.259
     - +0.22 µV
     - +0.008
     - +0.027
   * - ff
     - 177 / 177
     - 132.654
     - 132.537
     - 132.592
     - +0.02 µV
     - +0.117
     - +0.062
   * - ff, sample 1
     - 177 / 177
     - 132.947
     - 132.828
     - 132.978
     - −8.32 µV
     - +0.119
     - −0.031
   * - ff, sample 2
     - 177 / 177
     - 132.062
     - 131.945
     - 132.063
     - −9.56 µV
     - +0.118
     - −0.000
   * - ff, sample 3
     - 177 / 177
     - 132.617
     - 132.510
     - 132.509
     - +10.57 µV
     - +0.107
     - +0.108
   * - ff, sample 4
     - 177 / 177
     - 133.083
     - 132.980
     - 133.022
     - +4.44 µV
     - +0.104
     - +0.062
   * - ff, sample 5
     - 177 / 177
     - 131.790
     - 131.678
     - 131.713
     - +0.06 µV
     - +0.112
     - +0.077

At tt the samples' own residues take the spread from −0.078 to +0.051 °C
against the ideal balance down to +0.008 to +0.016 °C against the error
model. At ff every run reads +0.104 to +0.119 °C above the error model,
0.031 °C inside the row's ±0.15 °C. The model's finite-gain loss alone
(−475 ppm a cycle) puts its reading 0.055 °C below the ideal balance
there, while the transistors' whole state gain is −377 ppm with the INT
switch charge (section 2.5), and VEL ends each phase about 20 to 30 µV
below its operating point (section 2.5), which the model's reading, taken
at the operating point's VEL and VER, does not see. The former
comparison with the ideal balance hid part of this behind the model's
own finite-gain term.

4. Controller
=============

4.1 Sequence and trim
---------------------

st_controller runs from the 100 kHz clock, whose rising edge lies 9.9 µs
into each cycle, between STROBE and PHI1. Its reset is asynchronous and
active low, and INT_RST is high whenever it is idle. A start seen at an edge
in idle latches CYCLES and the magnitude and sign of TRIM, and clears the
count, the trim accumulator and DONE. The cycle that follows is the reset
cycle. At each later edge the controller takes BS, which the comparator
decided at the previous STROBE and which steers the coming cycle. It adds BS
to the count and, when BS is 1, adds the magnitude of TRIM to an 8-bit accumulator whose
carry drives TRIM_EN in that same coming cycle. After CYCLES bits the next
edge raises DONE and INT_RST. With CYCLES = 0 the count is 0 and DONE
rises after the reset cycle, and a start during a conversion is ignored.

A carry registered one cycle late would be gated by the next cycle's bs and
lose about half the carries. The planted fault trim_carry_late does exactly
that, and the controller bench reports 5166 failures under it.

4.2 Bench and flow
------------------

The Icarus bench tb/st_controller_tb.sv reads vectors that tb/make_vectors.py
writes from the charge-balance model for three front-end points (−40, 30 and
125 °C), trim words 0, ±1, 40, −77, +127 and −128 and cycle counts 0, 1,
256, 2048 and 8191. It compares INT_RST, TRIM_EN and TRIM_NEG in every
cycle and the count and DONE at the end, and checks every output for
unknown values during and after reset. Its run under ``signoff sim ... logic``
compared 105297 outputs with no failure.

The stock flow (flow/, sky130hd) places and routes the controller in
408 cells on a 91.4 × 91.4 µm die. The SDC gives the outputs that reach
st_steering the 100 ns between the edge and PHI1, takes BS as settled 200 ns
before the edge and gives the host pins 20 % of the period, with a 5 %
derate. The routed design, timed by OpenSTA at ss_n40C_1v60 and
ff_n40C_1v95, has 97.17 ns of setup slack (slow) and 0.104 ns of hold slack
(fast), with no routing violation. The slow corner is at −40 °C, because at
1.60 V temperature inversion makes it slower than the 100 °C view.

4.3 In the conversion transient
-------------------------------

The conversion bench runs st_controller in the 256-cycle transient through
XSPICE d_cosim and Icarus Verilog. Clock, RST_N and START come through 1 kΩ
into adc_bridges with one threshold at half the supply, and INT_RST,
TRIM_EN and TRIM_NEG leave through dac_bridges and 1 kΩ, with 2 ns edges.
d_cosim holds its outputs low until the Verilog drives them, so INT_RST is
low at the operating point and rises when RST_N falls at 0.1 µs. START is
taken at the clock of cycle 0, cycle 1 is the reset cycle and cycles 2 to
257 are counted, so the transient runs 258 cycles. The bench reads the
count from the controller after DONE and fails if it differs from the ones
sampled on BS. The model's count comes from the charge-balance loop of the
model package with the same trim word, fed with VEL and VER from the
transient's own first point. The ff corner converts with the trim word
+100, which moves the model's count from 174 to 177, and the controller
counts 177. XSPICE devices make ngspice drop trtol from 7 to 1, which made
the run about 40 % slower, so the deck sets xtrtol = 7 and keeps the step
control of the earlier runs. The co-simulation itself then costs about 1.4 %.

5. Design failures
==================

The failures met on the way to the present design are listed here with
their cause and fix.

Comparator offset of +2.1 mV at tt
   The first latch loaded the two StrongARM outputs unequally. Equal
   inverters on both outputs ahead of the latch brought the offset to
   0.1 mV.

Comparator idle current of 0.69 µA at ff, 125 °C
   pfet_01v8 at L = 0.15 µm leaks about 0.22 µA/µm there. Every PMOS of the
   comparator moved to L = 0.25 µm, which brought the idle current to
   1.1 nA.

No decision at 0.55 V common mode at ss, −40 °C
   A 2/0.5 µm input pair is subthreshold there and did not resolve ±1 mV
   within the 200 ns strobe. A 6/0.35 µm pair decides in 13 ns. The peak
   kickback rose from 0.19 to 0.56 mV.

Bias loop gain of 43 dB at ff, 125 °C
   A 2/20 µm mirror load had V_GS = 0.59 V, which left the input pair 0.07 V
   of V_SD. Loads of W/L = 1 restored 66 dB.

Start-up released at 0.37 µA
   The sense resistor of 1.45 MΩ was sized in the wrong direction, and the
   start-up fought the loop for about 80 µs. 2.7 MΩ moved the release to
   about 0.18 µA, between the bleed's crossing (63 nA at tt) and the
   operating point.

Slow recovery from the forced 50 nA state
   With C_C = 5 pF and no zero resistor the held case took 216 µs at ss,
   because the first-stage output winds down to VSS while held and V_A − V_B
   is only about 9 mV near the release level. C_C = 1.9 pF with R_Z = 1.6 MΩ
   brought it to 112 µs.

Start-up sense copy of five units in series
   A sense copy of five unit stacks in series into 13.5 MΩ drew 96 nA at
   tt, but the 20-device stack, five times as long as a unit, follows
   PGATE far more slowly. The start-up kept pulling after the release
   level, and at ss the loop went into a relaxation oscillation, with the
   unit current swinging between 67 and 960 nA and still moving at 420 µs.
   A copy of one stack at W = 0.7 µm keeps the unit's length and speed,
   and settles.

Start-up pull-up always on
   With its gate at VSS the detector's pull-up drew 0.12 µA at tt. Gating it
   from the sense node turned it off once released.

Start-up sense resistor sized from the schematic alone
   RS, the sense resistor of the narrow copy, was 16 segments of
   res_high_po_0p35 of L = 900 µm, 14.4 mm of 0.35 µm poly. It was sized on
   the schematic and never drawn, and its body alone would have taken about
   12,000 µm², half the drawn front-end, to save 0.4 µA of supply current.
   The documents gave it as 14.4 MΩ, close to the continuous model's
   14.3 MΩ at tt, and the kit's fixed-width model gives 16.0 MΩ. A current
   comparator of the sense copy against a long nfet sink replaced it
   (section 1.4).

Long 0.42 µm devices in a model bin with negative pclm
   nfet_01v8 and pfet_01v8 of W = 0.42 µm and L = 20 µm get a negative
   pclm at ss from their kit bin. ngspice's model check stops on it, but the
   benches run with the check turned off, and such an nfet with its gate on
   VDD then carries 219 µA at ss, 125 °C, against 1.7 µA at L = 15 µm. The
   start-up's pull-up pair had that size. The pull-up pair and the sink now
   use L = 15 µm.

Capacitor on the start-up's comparator node
   A 0.5 pF MIM capacitor on S, meant to hold the pull for longer after the
   release so that the loop starts from a higher current at 125 °C, turned
   the held case at ss into a relaxation oscillation between about 50 and
   490 nA that still ran at 420 µs. 0.2 pF gained only 12 µs at fs, 125 °C,
   1.60 V, so the capacitor was left out.

Comparator latch flipped in the conversion transient
   At ss the 256-cycle count came out 5 above the model's, with four runs of
   three ones that a first-order loop cannot produce. The SR latch inside
   st_comparator changed state in a single 50 ns time step while SET, RESET
   and CLR were all low. Its nodes QI and QBI carried only gate charge, so
   the step control never saw the jump. Wire-load capacitors of 5 fF on QI
   and QBI removed the flips over the first 45 cycles, but the short
   trim-step transient at ss still flipped the latch in one 45 ns step.
   The latch nodes rang by a few millivolts in alternate time steps, the
   mark of trapezoidal ringing. The same deck with a 10 ns step limit, with
   gear integration or with xmu = 0.4 (trapezoidal damping) kept the latch
   still. The conversion bench now runs with xmu = 0.4, which costs no time.

OTA gain of 62 dB
   The input pair at L = 0.5 µm had too little output resistance and the
   sinks sat near the edge of saturation. L = 0.85 µm on the pair, 6 µm on
   the cascodes and 4 µm on the sinks brought 73 dB.

OTA gain falling to 58 dB at the ends of the swing at ff
   A plain long-diode cascode bias let the folding nodes rise to 0.37 V.
   A replica cascode bias on a triode device and wider sinks restored
   70 to 73 dB at ±0.3 V.

CMFB control node with no DC path
   The operating point puts CMC at VSS and the outputs at VDD. At ss the
   reset switch could not conduct in the first cycle, and the fall of the
   summing nodes then pulled VEL down for two cycles and put 48 mV into the
   state. 400 fF transfer capacitors and a follower clamp from the outputs
   onto CMC settle the common mode within the first half cycle.

State-dependent charge from the INT switch
   At W = 3 µm the held state jumped by 0.29 % when INT opened, and at
   W = 1 µm by 0.17 % at tt, 0.08 % at ss and 0.2 % at ff. The dummy
   switches of section 2.5 take back the part that follows the state.

Q2 base fault no longer caught once the front-end was drawn
   The planted fault that ties Q2's bases to VSS patched the schematic
   alone. With the layout key set, every bench simulates the extracted
   netlist, so vbe_ptat did not move. The fault now patches the schematic
   and the layout script together, both views still match under LVS, and
   vbe_ptat at tt leaves −1.58 to +0.53 mV under it.

PNP collectors on an untied substrate net
   The contacts on the metal1 VSS ring were 0.125 µm wide, under the
   0.17 µm minimum, so the ring never reached the collector rings. The ring
   now covers the collector band with 0.25 µm contacts.

Two dummy PMOS rows left in the LVS netlist
   The last drain column of each dummy row lay just past the end of its
   gate strip and floated, so netgen could not drop the dummies. The strips
   of the dummy rows now run over that column.

VB one resistor end short
   R3's riser came from below and stopped 0.05 µm short of its via. Each
   riser now spans its via from either side.

Implant notch at the PNP array's edges
   The kit cell's p+ implant and the implant around the added tap grid left
   a 0.005 µm notch, 20 psdm.1 errors in the KLayout deck. The tap grid now
   starts 0.125 µm from the edge, so the implants line up.

Latch-up distance in the PMOS stacks
   In the 80 µm stacks some diffusion lay up to 28 µm from the ring tap,
   over the 15 µm of rule LU.3, which gave 30 errors in Magic's full rules.
   An n-tap strip now runs between every two rows.

Magic exits 0 on a script error
   A Tcl error ends the script with exit status 0 and skips the rest. The
   GDS is written last, and ``make layout`` fails when it is missing.

Held state that remembered the previous bs
   With every drawn block extracted, the fine reading at tt lay +0.152 °C
   from the error model, against +0.017 °C with the schematics, while the
   count still equalled the model's. C_INT filled the outer rows and
   columns of the network's core, beside sampling units of the other half,
   and plate trunks ran under it. Its bottom plates float while INT is
   open, and the sampling plates that PHI1 puts back after a cycle coupled
   25.2 fF (ΔV_BE) and 2.0 fF (V_BE) of net capacitance onto them, which
   moved the held state by ±0.5 mV by the previous cycle's bs. C_INT now
   fills the top two rows above a row of dummies, its trunks lie beside a
   VSS trunk, and the reservoirs moved into the ring (section 2.10).

Cross coupling of N's ΔV_BE units short by a quarter
   With C_INT off the edges of the sampling rows, four ΔV_BE units of P
   had the ring or a dummy on their right, where their bottom-plate strips
   had faced a top plate of N, and sampling_ratio read +0.043 to +0.056 %
   for N. N's sampling units are now drawn mirrored, so no strip faces a
   top plate of the other half, and both halves read within +0.011 %.

State gain read as a single jump
   The figure of 0.17 % a cycle at tt was the jump of the held state when
   INT opens. About 0.1 % of it returns when INT closes again, and the
   per-cycle growth that the count sees was 791 ppm at tt.

Floating the ΔV_BE group in bs = 1 cycles
   Leaving the sixteen ΔV_BE units floating through PHI2 of a bs = 1 cycle
   cut the state error 4 µs into PHI2 at ss from 60 to 21 µV, but the
   256-cycle count at ss came out 113 against the model's 105, with runs
   of three and four ones. The float also deepened the V_BE dip to 571 mV
   at tt, because the sixteen units on VEL had been acting as its
   reservoir. D_L went back to PHI1D or (PHI2D and BS).

Leakage from VEL at 125 °C
   At ff, 125 °C VEL ended each phase 131 to 142 µV below an unloaded
   front-end, which moved the reading by about +0.36 °C. The open
   nfet_01v8_lvt switches of the V_BE units, with VEL on one side and VSS
   on the other and V_GS = 0, drew 2.5 of the 3.0 nA. The switch to VEL is
   now two in series with the middle node held high while open, and the
   switch to VSS is an nfet_01v8 of 1/0.5 µm, which leaves 18.5 to 28.9 µV,
   mostly junction leakage.

Reservoirs of 1.8 pF
   They cut the V_BE dip by four, but the settling error of a bs = 0 cycle
   at ss doubled from 108 to 210 ppm, because the emitter resistance of the
   PNPs then charges a larger capacitance. Two 250 fF units on each of VEL
   and VER are the compromise.

INT opened after the bottom plates
   Opening INT 20 ns after PHI2D integrated the bottom-plate switches'
   charge and drifted the state by −0.5 to −1.2 mV a cycle. INT opens first.

Conversion count above the model at −40 °C
   At reltol = 1e-3 the crossed corners at −40 °C counted 2 to 8 above the
   model's 105. Over 187 cycles at ff, −40 °C, the integrator output took a
   270 mV step in a single time step at the start of PHI2, and some cycles
   lost their charge balance, which gave runs of two ones that a first-order
   loop cannot make at μ ≈ 0.41. At 1e-4, or at 1e-3 with a 10 ns step
   limit, the events are gone and the count equals the model's. The bench
   runs at 1e-4, at about twice the time.

Trim step read in the wrong instant
   The state was read just after PHI2D falls, where the opening
   bottom-plate switches kick the floating C_INT plates by 15 to 18 mV at
   ff, by an amount that depends on which trim switches open. At reltol
   1e-3 the ratios happened to read 0.97 and −1.01, but converged at 1e-5
   they read 0.81 and −1.14 at tt and 0.72 and −1.20 at ff. Read 50 ns
   before PHI2 falls, the ratios are 1.00 and −1.00 at every corner.

Operating point of a trim-step deck not converged
   In the crossed run at fs, −40 °C, the separate ``op`` ahead of the
   trim-step transient failed in gmin and source stepping, and ngspice
   still printed its last iterate, 6.8 mV below the converged VEL. The
   bench's check that every deck sees one mismatch sample stopped the run.
   The bench now reads VEL and VER from the first point of each transient,
   whose operating point must converge or the run fails.

Conversion transient too slow
   A 10 ns step limit with reltol = 1e-4 had not finished 257 cycles after
   eight minutes of one thread. A 100 ns limit, reltol = 1e-3 and the KLU
   solver brought the run to between 347 and 418 s of one thread. The
   standard cells of st_steering cost about a third of that time. The
   count at −40 °C later needed reltol = 1e-4 again (see above), with the
   100 ns limit and KLU kept, which takes 586 to 832 s of one thread in the
   crossed-corner run and 1242 to 1401 s with the controller, three runs at
   once, above the ten minutes that the CI budget allows for it. Device
   bypass, a longer step limit, a looser truncation test and gear
   integration did not help (below). One run at a time, the run at tt
   took 1309 to 1374 s. With the gated latch of section 2.1, trtol = 70
   takes 0.43 of the former time points, but the latch still jumped once
   at ss (below), so the deck stays at trtol = 7 (section 2.7).

Device bypass in the conversion transient
   Three quarters of the transient's time is device evaluation, so the
   deck was tried with ngspice's device bypass. A 30-cycle run took 31 %
   less time, but a full run at tt found a false operating point with VEL
   at 0.13 V, which the bench's same-sample check stopped. Bypass is not
   used.

A 1 µs step limit in the conversion transient
   Raising the step limit from 100 ns to 1 µs cut the time points by 6 to
   8 % at tt and ss, with the same counts, but the run took as long as
   before (1237 and 1267 s), because the points lie at the clock edges. The
   100 ns limit was kept at trtol = 7, and the trials at trtol = 70 used
   the 1 µs limit.

Truncation test of reltol 1e-3 with Newton at 1e-4
   ngspice's truncation-error test scales with reltol·trtol, so trtol = 70
   at reltol = 1e-4 holds it where reltol = 1e-3 had it while Newton keeps
   1e-4. A 30-cycle trial at tt took 98 s against 177 s, with 8546 against
   15271 accepted time points, and the held state stayed within 40 µV of
   the former run's. With a 1 µs step limit as well the trial took 65 s,
   and the full run at tt took 592 s against 1374 s, counted 133 and moved
   the fine reading by −0.003 °C (``make conversion-time``). The full run
   at ss
   (``signoff sim signoff/spread_tamer.toml conversion --corner ss
   --samples 0 --at trtol=70 --at step_limit=1e-6``) took 554 s against
   1315 s but counted 110 against the model's 105. In five cycles BS fell
   from 1 to 0 between 0.6 and 0.8 µs into PHI2, and the cycle integrated
   as bs = 0. With the 100 ns limit the run took 639 s and counted 107,
   with two such falls 0.3 µs into PHI2. In a 26-cycle run of the same deck with the
   comparator's nodes saved, QI of the SR latch fell from 1.6 V to 0 V in a
   single 1.45 ns step while SET, RESET and CLR were low and ON and OP
   stayed at the supply, and at trtol = 7 the latch held. The jump is the
   solver's, on a latch whose nodes are held through stacks of two and
   three pfet_01v8 with a threshold near 1.16 V at ss, −40 °C and 1.60 V.
   The fine reading's check on the spread of the steps stopped both runs.
   The latch was replaced (SR latch set between strobes, below).

Fine reading 0.31 °C above the model at ff
   The fine reading at ff, 125 °C lies +0.308 °C from the model's, against
   ±0.15 °C. Against the steps expected from the operating point, the
   bs = 0 step is 0.080 % larger and the bs = 1 step 0.146 % smaller, which
   is a common gain of +84 ppm and a charge of +0.16 mV across C_INT added
   in every cycle whatever its bit. At tt the same split gives −691 ppm and
   +0.009 mV, and at ss −563 ppm and +0.005 mV, which points to the leakage
   of the switches at 125 °C. It also leaves VEL 69 to 83 µV low at the end
   of the last phases (section 2.7). The V_BE switches on VEL were split
   in two with the middle node held high while open (section 2.5), and the
   fine reading at ff came to +0.062 °C, with the count still 177 against
   177 (``signoff sim signoff/spread_tamer.toml conversion --corner ff
   --samples 0``).

Conversion bench timed out in CI
   In a second clean-clone CI run the eight transients took 1611 to
   1757 s of CPU each, against 1152 to 1287 s in the first, and the
   conversion command, with its front-end deck and three trim-step
   transients after the counted transient, passed its 30-minute limit
   during the trim steps. The bench's limit is now 60 minutes and the
   counted transient's own time-out one hour, inside CI's two hours.

Latch capacitors against the solver's jump
   45 fF of cap_mim_m3_1 on each of QI and QBI, against the 5 fF of
   wiring, were tried so that the latch would hold at trtol = 70 and the
   1 µs limit. The tt and ff runs kept their counts (133 and 177) and
   moved the fine reading by −0.008 and −0.016 °C, and tt took 717 s with
   eight runs at once. At ss BS still fell 0.3 to 0.75 µs into PHI2 in
   four cycles (cycles 49, 113, 114 and 144), and the fine reading's step
   check stopped the run. The capacitors were not kept.

SR latch set between strobes
   With the former latch, a 30-cycle run at ss with trtol = 70, the 1 µs
   limit and the comparator's nodes saved showed QI fall from 1.600 V to
   3 mV and QBI rise to 1.58 V within one 34 ns step, 0.33 µs into PHI2 of
   cycle 5. At the accepted points on both sides ON, OP and VDD sat at
   1.600 V and SET, RESET and CLR at 0 V, so no glitch on the latch's
   inputs was resolved. After the jump QI and QBI rang by ±2 mV in
   alternate steps, and INTP and INTN moved by 155 and 78 mV as the
   steering followed BS. Over 258 cycles the latch fell in 12 cycles, 0.3
   to 0.8 µs into PHI2, and BS counted 117 against the model's 105. With
   SET and RESET gated by STROBE ahead of the unchanged latch, the same
   deck never fell at trtol = 70 or 200, each with the 1 µs and the 100 ns
   limit, and counted 105. The jump therefore came in through the set and
   reset paths, most likely driven by the solver's iterations between
   accepted points while the StrongARM is precharged. A NAND latch behind
   the gates, at minimum widths, still fell once at trtol = 70 with the
   100 ns limit (count 106) while SN and RN stayed at 1.60 V. With its hold
   pfets at 1.5 µm and its stacked nfets at 0.84 µm it held at trtol = 70
   with both limits and at trtol = 100 with the 100 ns limit, and counted
   105. That latch is used (section 2.1). These were ss runs of the
   bench's own deck for 258 cycles with the comparator replaced in the
   netlist, outside signoff. The transient's step control went back to
   trtol = 7 after the gated latch jumped in a CI run (next note but one).

Step control against the fine reading
   With the gated latch the fine reading at ff was +0.061 °C at trtol = 7
   with the 100 ns limit and +0.045 °C at trtol = 70 with the 1 µs limit.
   trtol = 40 moved it to +0.074 °C and took 66821 points at tt, above the
   budget of 65000, and trtol = 70 with a 300 ns limit read +0.045 °C with
   59540 points at tt (``signoff sim signoff/spread_tamer.toml conversion
   --corner tt,ff --samples 0 -j 2`` with ``--at trtol=40`` or ``--at
   step_limit=3e-7``). The reading moves by up to 0.018 °C with the step
   control and not in one direction, so the setting with the fewest
   points, trtol = 70 with the 1 µs limit, was chosen.

Gated latch jumped at ss at trtol = 70
   In a CI run on a clean clone with the gated latch, the start-up's sink
   and trtol = 70 with the 1 µs limit, the ss conversion counted 106
   against the model's 105. BS fell 0.74 µs into PHI2 of the 249th
   converted cycle, the cycle integrated as bs = 0, and the fine reading's
   step check stopped the run. The same deck, rerun outside signoff with
   signoff's start-up file and the comparator's nodes saved, showed QI
   fall from 1.600 V to 1 mV and QBI rise to 1.597 V within one 75 ns
   step, while SN, RN, CLRB, ON and OP stayed at 1.600 V and SET and
   RESET at 0 V, and INTP and INTN moved by 147 and 47 mV in the same
   step. The gates ahead of the latch therefore held, and the latch
   settled into its other state inside the solver's step. The run is
   repeatable: three copies at once took 53042 accepted points each, as
   in CI. The sparse solver in place of KLU held in that deck and in 17
   more runs (tt and ff, and five samples at each of tt, ss and ff), but
   the former latch fell in 11 cycles of the ss deck without KLU (count
   112), so KLU is not the cause. On that former-latch deck xmu = 0.3 (count 113),
   xmu = 0.2 (108), itl4 = 5 or 7 (112) and a 300 ns limit (114) all
   failed, and chgtol = 1e-16 or 1e-17, which lets the truncation test see
   the latch's few femtocoulombs, took 84451 or 107925 accepted points at
   ss. No setting was found that keeps the latch and halves the work, so
   the counted transient runs at trtol = 7 and the 100 ns limit again,
   where no latch has jumped in any recorded run, and conversion_time stays
   on the pending list. These were ngspice runs of the CI deck outside
   signoff, with signoff's start-up file.

Gear integration in the conversion transient
   The same ss deck with gear integration, trtol = 70 and the 1 µs limit
   counted 105 in 805 s, but moved the fine reading from +0.010 °C to
   −0.074 °C. At trtol = 20 it moved it to −0.185 °C in 1232 s, and with
   trtol = 70 and the 100 ns limit the latch fell twice and the count was
   107 (914 s). At ss the sampled voltages are still settling when a phase
   ends (VEL lies 19 to 29 µV from its final level 4 µs into a phase,
   section 2.5), so the reading follows how the solver integrates the
   settling tail. The integration stays trapezoidal with xmu = 0.4.

Clock edge and count bridges in the conversion transient
   In 30-cycle trials at trtol = 70, moving the clock's fall onto PHI2's
   rise merged two breakpoints and cut the time points by 3.6 %, and
   leaving out the bridges of the controller's count cut them by 0.6 %,
   because the count changes just after the clock edge, where the steps
   are already short. Neither is used.

XSPICE lowers trtol
   Any XSPICE device makes ngspice set trtol from 7 to 1, and the
   transient with the controller ran about 40 % slower. The deck sets
   trtol through xtrtol, and at xtrtol = 7 a 12-cycle trial then took
   51.5 s against 50.8 s with bench-driven controls.

Unknown states from the adc bridges
   Bridges with thresholds at 0.3 and 0.7 of the supply pass an unknown
   state on every edge, and Icarus takes both 0 to x and x to 1 as rising
   edges, so the controller was clocked twice a cycle and a 20-cycle trial
   ended after 10. One threshold at half the supply fixed it.

Controller reset never seen
   Icarus sets every input to 0 before its processes wait, so a reset held
   low from the start gives no falling edge and the outputs stay unknown.
   RST_N is now high at the operating point and low from 0.1 to 1 µs.

Digital node names merged with analog ones
   ngspice ignores case, so the digital nodes int_rst, clk and rst_n merged
   with INT_RST, CLK and RST_N. RST_N sat at 3.27 V, INT_RST never rose and
   the supply read 133 µA. Digital nodes carry a ctl\_ prefix, and a test
   fails on any shared name.

$isunknown on a concatenation in Icarus
   Inside an if, $isunknown of a concatenation reported known outputs as
   unknown, depending on other calls nearby. The bench copies the outputs
   into one 17-bit variable first, and X and Z are then caught correctly.

Hold slack of the controller
   Host inputs with no minimum input delay and 0.25 ns of clock
   uncertainty gave 87 hold endpoints, most through the removal check on
   rst_n. The flow's repair after the clock tree inserted 69 buffers, and
   fast hold closed at 0.104 ns against a margin of 0.1 ns.

Slow operating points in the model deck
   Direct Newton never converged and the failed dynamic gmin stepping cost
   about 1 s an operating point. gminsteps = 0 goes straight to source
   stepping at about 0.5 s with the same solution. A 5 °C temperature sweep
   fell back to source stepping at every step and took 15 s, so the model
   check swept six temperatures. That was later replaced (see the next
   note).

Transient operating points in the model's temperature sweep
   With source stepping as the only fallback, the sweep lost its operating
   point on three of 120 runs at ss (samples 22 and 29 at 1.98 V, 39 at
   1.60 V). ngspice took a transient operating point, which left V_A − V_B
   22 mV from balance at −40 °C, and the check printed V_BE 12 to 75 mV off
   without failing. The cause is the start-up and bias loop, from which
   direct Newton took 200 to 700 iterations from a cold start, and one
   operating point in twenty failed. Nodesets near the loop's state bring an
   operating point to a few dozen iterations, and the dc temp sweep, which
   took about 600 iterations a point whatever the step, became one
   operating point a temperature. KLU halved the time of an iteration, gmin
   stepping over three decades (about 2000 iterations where the dynamic one
   took 3000 to 13000) is the fallback ahead of source stepping, and the
   bench fails any run whose log shows a failed source stepping or a
   transient operating point. A run now takes 5 s on average against 10 s
   before.

Followers on NL and NR slowed the operating points
   Tying the network's input ports to VEL and VER through followers, for
   the load measurement, put most operating points into gmin stepping. The
   followers start at zero gain and the ports on fixed sources, and only
   the sweep turns them on.

Network load in the readout fit
   With the network's load in the model, the readout fitted at tt leaves
   0.10 °C at 125 °C against 0.06 °C before, because the leakage grows
   faster than the quadratic term. A linear interpolation of the load
   between sweep points also put kinks of 0.02 °C into the fit, and the
   load is now interpolated in its logarithm.

V_BE of the model 40 µV low
   The model's V_BE lay 40 µV below the transistor's until the knee-current
   term of the base charge was added (0.16 % of I_C at 0.5 µA).

Planted α fault crashed the deck
   Leaving the faulty unit's bottom plate floating gave a singular matrix,
   which is a crash rather than a catch. The fault ties the plate to VSS
   instead, as a designer who copied a reservoir unit would.

Switch noise counted twice
   With the sampling network as the front-end's load in .noise, the
   switches' thermal noise, which is the kT/C, appeared on VER − VEL
   (73 µV against 38 µV). The noise bench loads the front-end with bare MIM
   capacitors and adds kT/C once. The operating point inside .noise needed
   itl1 = 1000, because .noise takes no gmin steps.

INT switch gain measured in the model's deck
   A transient of the INT opening edge, with the integrator held at two
   states, was added to the model's deck to give the model the INT
   switch's share of the state gain. It read +334 ppm at tt, close to what
   integrator_cycles implies, but +214 ppm at ss and +856 ppm at ff against
   about −185 and −312 ppm there. The deck's stand-in for the switched
   CMFB let the output common mode sit at 0.78 to 0.91 V in the transient,
   the temperature sweep after it failed in source stepping, and the run
   took 13 to 19 s against 15 s. It was not adopted, and the model keeps
   the finite-gain part alone.

INT switch gain from operating points
   The channel charge of the INT switch and of its dummy, read as BSIM4
   terminal charges in operating points with the INT plate at 0.55 and
   0.75 V, gives the state-dependent charge that lands on C_INT when INT
   opens. With an even split of the switch's channel it adds +7 to +12 ppm
   a cycle to the finite-gain loss, and with all of it on C_INT +231 ppm,
   the same at tt, ss and ff (tt, ss and ff sample 1 at 1.60 V), for a total
   of −434 to −491 or −215 to −267 ppm against +370, −235 and −367 ppm on
   transistors. The split is set by the edge and by the OTA's output during
   it, which an operating point does not see, so it was not adopted.

INT switch gain from an edge with ideal sources
   A 60 ns transient of the INT opening edge, with INTB rising 1 ns later
   and the OTA outputs replaced by the deck's ideal sources at 0.55 and
   0.75 V, moved the held plate by 3 to 14 µV, and its state dependence
   came to −1, +7 and −14 ppm a cycle at tt, ss and ff. It took 2 s, but
   with the OTA's output impedance gone the channel charge flows to the
   sources, so the figure stays near zero where the transistors show
   +370 ppm in total at tt. It was not adopted.

Model deck outside signoff
   The same model deck run in plain ngspice gave an OTA gain of 71.7 dB
   against 73.8 dB under signoff, and at ss it stopped on a BSIM4 parameter
   check. signoff's start-up file sets the kit's compatibility mode, so the
   model's decks and the make targets that record them run through
   ``signoff sim``.

CDS residue carried by two laws
   The bit-true loop added the residue in every cycle, while the
   unquantized μ that the budget and the model check used put it in the
   bs = 0 charge alone, 0.04 to 0.07 °C apart before trim. The residue's
   charge comes from the summing node and the UG and INT switches, which
   act in every cycle, so both now add it in every cycle (section 3.2).

CDS residue without a sign
   The cds_offset bench took the magnitude of the drift, and the −14.2 µV
   that every sample carried had a sign from an earlier run of another
   network. The bench now prints the signed drift, and the model runs both
   signs of the largest residue and keeps the worse.

OTA gain from one probe across the UG switch
   A 1 nA ac current into the summing nodes, with the OTA in unity gain,
   read a gain of 0.95, because the same current also enters the OTA's
   output and moves it through the output resistance. The same current put
   straight into the outputs moves them equally, and the difference of the
   two runs leaves the OTA's gain alone.

OTA gain with the CMFB unsettled
   In an operating point of the whole sensor with PHI1 held high the
   switched CMFB holds no charge, and the outputs' common mode sat 0.1 V
   above VCM. CMC is tied to its settled value for that operating point,
   as in the model's deck, and released for the transient.

Mismatch samples on the network's ratio row
   With samples = 5 on the sampling_ratio row, signoff ran only the five
   samples at tt and left ss and ff out. The row now holds the three
   corners without mismatch, and the five samples are a record of their
   own (``make sc-ratio-mismatch``).

Summing lines over every unit
   The first drawing ran one SUMP and one SUMN line of metal5 over every
   row, across the top plates of both halves, which put 201 fF between the
   summing nodes. The differential unity-gain frequency of ota_loop fell
   from 1.383 to 1.084 MHz at tt. The lines now run in the gaps between
   rows and reach their own units through stubs, which leaves 68 fF and
   1.175 MHz, with the 16:1 ratio unchanged within 0.003 %.

MIM contact cut by a via4
   Magic splits a MIM unit's top-plate contact where a via4 lands on it.
   With the via4 4.3 or 4.54 µm from the unit's centre the split left
   pieces under 0.32 µm, 78 errors of via3.1. At 3.2 µm, where the first
   drawing had it, the rule passes, and the stub to the summing line is
   longer instead.
OTA cascodes 0.5 µm off their places
   The layout script halved an integer width (W = 3) in Tcl's integer
   arithmetic, so the MNC halves stood 0.5 µm below the centre that the
   straps were drawn to, and metal1 spacing failed. Widths and lengths are
   now taken as real numbers.

OTA dummies as wide metal1
   A dummy tied by one metal1 plate over its whole device was wider than
   3 µm and needed 0.28 µm to its own gate pads (met1.3b). Each dummy is now
   tied by two column stubs and a bar over its top pads.

OTA substrate and TAIL well untied
   The tap strips had no metal1 over their contacts, so LVS found nine
   NMOS bodies on an untied substrate and the pair's well apart from TAIL.
   Every strip now carries metal1 out to its trunk.

OTA via on a 0.42 µm device
   The 0.5 µm via pad on MNB5's columns came 0.12 µm from the gate bar.
   Devices narrower than 0.6 µm take a via with a 0.26 µm tall pad.

OTA supply 10 % low when extracted
   The tail was first drawn with seven 4 µm fingers against fourteen 2 µm
   fingers in the schematic, and the extracted OTA drew 5.02 µA against
   5.56 µA, because the model bins by finger width. Fourteen 2 µm fingers
   give 5.57 µA.

OTA gain at zero input under mismatch
   With mismatch, a zero differential input drove the outputs of ota_alone
   into the rails and read 28 to 40 dB. The bench now finds the input that
   balances the outputs and reads the gain there.

OTA NREF trunk beside the stack
   The NREF trunk passed 0.08 µm from the metal2 strap of the unit stack's
   drain column (met2.2). The trunk now rises straight onto that column.

OTA VP2 diode beyond its tap
   MPB2, moved beside the PMOS cascodes, lay more than 15 µm from the row's
   n-tap strip (LU.3). The strip now runs under it.

CMFB layout without shapes
   A Tcl procedure named switch replaced Tcl's own switch command, which
   the kit's generators use, and Magic wrote an empty top cell. The
   procedure is now named plate_switch.

CMFB switch vias and gate pads
   On the 1/0.15 µm switches a 0.5 µm via pad centred on one column came
   0.075 µm from the other column, the unused top gate pad was below the
   minimum metal1 area, and facing gate vias of MSA3 and MSB3 were 0.1 µm
   apart. The vias move 0.1 µm outwards, the top pad is grown to
   0.29 × 0.33 µm, and the middle group stands 0.8 µm apart at the axis.

CMFB straps rising from their via
   The strap drawing assumed that every strap falls to a track below its
   via, so the straps rising to the plate tracks started above their vias
   and left eight plate nets open in LVS. A strap now covers both ends.

Comparator offset of 8.1 mV in the first layout
   The first layout took the input pair as ABBA from one nf = 4 device,
   which puts XP on both end strips with twice the junction of XN, and
   packed the tracks by their span, so ON and OP, XP and XN had different
   neighbours (1.13 against 0.18 fF from STROBE to XP and XN). The decision
   row found 10 wrong checks at tt. The pair became a cross-quad that is
   its own mirror image, mirror partners share a track row, and ON and OP
   lie between two STROBE tracks, which brought the offset to 0.29 mV.

STROBE beside ON and OP
   With ON and OP between two STROBE tracks, each took 3.3 fF from STROBE,
   equal on both but a kick at every strobe edge, and XP and XN still
   differed by 0.07 fF. XP and XN got their own two rows like ON and OP,
   and both pairs now lie between full-width CLRB tracks, which leaves
   1.1 fF of STROBE on ON and OP. With the gate crossing of the input pair
   turned round (section 2.12), the offset is 0.09 mV, as on the
   schematic.

Unused gate pads under the metal1 minimum area
   The nf = 4 pair of the first layout had a pad on both ends of every
   finger, and the 0.31 × 0.23 µm pads left unconnected failed met1.6
   (0.083 µm²). They were grown to 0.30 µm. The cross-quad contacts each
   row's gates on one side only.

N-tap at the edge of the n-well
   The n-tap under the VDD rail ran to the ends of the well, which fails
   diff/tap.10 (0.18 µm). The taps stop 0.3 µm short of the block's edges.

Comparator delay lost under mismatch
   The decision bench first measured the delay of the −1 mV decision. In a
   mismatch sample whose offset exceeds 1 mV, Q never falls there, and 4 of
   10 runs were void. The bench no longer measures delay, which the whole
   sensor's comparator bench reports.

Metal2 notch at the TAIL lane
   The via from the TAIL bar over the quad and the via onto the lowest
   track left 0.12 µm of metal2 notch between their pads (met2.2). The
   tracks start 0.2 µm higher.

Network capacitances read with floating plates
   The model's deck read each sampling group in one ac state with its own
   switches closed and the other plates floating. On the extracted network
   a floating plate carried the driven plate's wiring into the summing
   node, and VEL's own wiring to the summing nodes counted as the V_BE
   unit's, so α read 15.575 and every one of the 120 accuracy runs lay 2.6
   to 4.3 °C out. Each group is now the difference of its two switch
   states with every plate on a port, which gives 16.000 on the schematic
   and 16.014 on the extraction (tt, without mismatch).

Network units read by instance name
   The conversion bench read each MIM unit of the sample as
   @c.xsensor.xmod.xnet.xcdp1.c1 and so on, the schematic's names. The
   extracted network numbers its devices afresh, so the sample deck
   stopped with "no such device" at every corner. The units are now found
   by the nets of their plates in the netlist that signoff gives the
   bench, and a group with the wrong count of units fails the bench.

Planted ΔV_BE fault on the schematic alone
   The dvbe_unit_on_vss fault patched the network's schematic only. Once
   every bench simulated the extracted network, the patch changed nothing
   that the model's deck simulates. It now also moves one ΔV_BE unit's
   bottom plate to VSS in layout/st_sc_network.tcl, so the schematic and
   the extraction carry the same slip, and the model at tt reads
   +4.05 °C, outside ±2.0 °C.
