.. ---------------------------------------------------------------------------
.. datasheet.rst  spread-tamer temperature sensor datasheet
.. ---------------------------------------------------------------------------

=======================
spread-tamer datasheet
=======================

1. Description
==============

spread-tamer is a die-temperature sensor IP for power-management chips on
SKY130. Substrate PNPs (pnp_05v5_W3p40L3p40) give a CTAT voltage V_BE and a
PTAT voltage ΔV_BE, and a first-order incremental switched-capacitor ΔΣ
modulator balances 16·ΔV_BE against V_BE. The emitter bias is
β-compensated PTAT, so the collector currents of the core pair stay PTAT
whatever the current gain of the substrate PNPs is, and a single PTAT trim at
30 °C is enough. A synthesisable controller resets the integrator, counts the
bitstream over a programmed number of cycles and applies the trim word by
bitstream trimming.

The main figures are listed in the following table. Each names the run that
made it and whether it comes from the model, the schematic or an extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Parameter
     - Value
     - Source
   * - Temperature range
     - −40 to 125 °C
     -
   * - Supply
     - 1.60 to 1.98 V
     -
   * - Error after the 30 °C trim, 2048 cycles
     - −0.79 to +0.51 °C
     - model, 20 samples at tt, ss and ff and at 1.60 and 1.98 V,
       extracted front-end and modulator (``make model-sources``)
   * - Conversion time
     - 10 µs a cycle, 20.49 ms for 2048 cycles and the reset cycle
     -
   * - Resolution, 2048 cycles
     - σ 0.022 to 0.041 °C (quantization step 0.30 °C)
     - estimate from .noise and kT/C (``make resolution``)
   * - Supply current while converting
     - 13.8 µA at tt, 1.80 V, 27 °C
     - whole sensor on transistors, extracted front-end and modulator
       (conversion bench)
   * - Bias start-up
     - at most 126.8 µs
     - startup bench, ss, −40 °C, 1.60 V, extracted front-end
   * - Area of the five drawn leaves
     - 65,910 µm² (section 10)
     - drawn layouts, as signoff prints them
   * - Start-up area
     - about 2,000 µm² (483 µm² of gate area)
     - estimate, not drawn

The blocks are shown below. The analog blocks are transistor-level cells
built from the kit's devices, and the controller is the only synthesised
logic.

.. code-block:: text

    st_sensor
    +----------------------------------------------------------------------+
    |  st_bias                              st_modulator                   |
    |  st_startup --> PGATE <-- st_bias_amp                                |
    |                   |        ^     ^                                   |
    |                   v        VA    VB                                  |
    |  st_frontend: 12 PMOS units, Q1 Q2 QL QR,                            |
    |               R1 R2 R3 ----- VEL, VER --> st_sc_network --> st_ota   |
    |                                           (C_S units,     (st_cmfb)  |
    |                                            C_INT, CDS)       |       |
    |                                                 ^            v       |
    |                       PHI1 PHI2 STROBE --> st_steering  st_comparator|
    |                                                 ^            |       |
    +-------------------------------------------------|------------|-------+
                            INT_RST, TRIM_EN, TRIM_NEG|            | BS
                                                      |            v
                                              st_controller (SystemVerilog)
                                              start, cycles, trim -> count, done

2. Ports
========

2.1 Sensor
----------

The ports of st_sensor are listed in the following table. Every input comes
from a driver with a real source impedance and edge, as the benches drive
them through 1 kΩ with 2 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.60 to 1.98 V. VSS is the substrate and the PNP collectors.
   * - PHI1, PHI2
     - in
     - Non-overlapping sample and integrate phases at 100 kHz
   * - PHI1D, PHI2D
     - in
     - Phases for bottom-plate sampling, falling 20 ns after PHI1 and PHI2
   * - STROBE
     - in
     - Comparator clock in the gap after PHI2
   * - INT_RST
     - in
     - Integrator reset for one cycle. It also clears the comparator, so
       the first converted cycle has bs = 0.
   * - TRIM_EN, TRIM_NEG
     - in
     - The trim unit adds +C_S·ΔV_BE (TRIM_NEG low) or −C_S·ΔV_BE (TRIM_NEG
       high) in the present bs = 1 cycle
   * - BS
     - out
     - Bitstream, valid from STROBE until the next STROBE

2.2 Controller
--------------

The ports of st_controller are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 100 kHz, rising edge 9.9 µs into each cycle, between STROBE and PHI1
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - start
     - in
     - 1
     - Starts a conversion when idle. It is ignored during a conversion.
   * - cycles
     - in
     - 13
     - Converted cycles, 0 to 8191, latched at start
   * - trim
     - in
     - 8, signed
     - Trim word, −128 to +127, latched at start
   * - bs
     - in
     - 1
     - Bitstream, taken at each edge as the bit of the coming cycle
   * - int_rst
     - out
     - 1
     - Integrator reset, high while idle and in the reset cycle
   * - trim_en
     - out
     - 1
     - Trim carry, high for the bs = 1 cycle that it acts in
   * - trim_neg
     - out
     - 1
     - Sign of the trim word
   * - count
     - out
     - 13
     - Ones counted, valid while done is high
   * - done
     - out
     - 1
     - Conversion finished, held until the next start

3. Timing
=========

A cycle lasts 10 µs. The phases within a cycle are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - Signal
     - High
     - Use
   * - PHI1
     - 0 to 4.5 µs
     - OTA in unity gain, bottom plates on their PHI1 source
   * - PHI1D
     - 0 to 4.52 µs
     - Bottom-plate switches of PHI1
   * - PHI2
     - 5.0 to 9.5 µs
     - C_INT across the OTA
   * - PHI2D
     - 5.0 to 9.52 µs
     - Bottom-plate switches of PHI2
   * - STROBE
     - 9.6 to 9.8 µs
     - Comparator decision on the held C_INT plates. BS can change only
       while STROBE is high, or when INT_RST clears it
   * - clk
     - rising at 9.9 µs
     - Controller takes BS and sets INT_RST and the trim inputs

A conversion of N cycles starts with a start pulse seen at a clock edge. The
cycle that follows is the reset cycle, with INT_RST high, and the N converted
cycles follow it. At the edge ahead of each converted cycle the controller
takes BS, which the comparator decided at the previous STROBE and which
steers that cycle, adds it to the count and, when it is 1, adds the magnitude of trim to an
8-bit accumulator whose carry raises TRIM_EN for that same cycle. The edge
after the last converted cycle raises done and INT_RST. The controller's
outputs must settle within the 100 ns between the edge and PHI1, and the
stock flow closes this with 97 ns of setup slack (section 11).

4. Transfer function
====================

After N cycles from the reset the count of ones N1 gives

.. math::

   \mu = \frac{N_1}{N} \approx \frac{\alpha \Delta V_{BE}}
         {\alpha \Delta V_{BE} + V_{BE} - \frac{w}{256}\Delta V_{BE}},
   \qquad \alpha = 16

where w is the trim word. The reading is

.. math::

   T = A\,\mu + B + C\,(\mu - \mu_{30})^2

with the constants of the following table. They were fitted once by
``make model-fit`` on the model at tt, 1.80 V and without mismatch, and are
held since. The curvature term is zero at the trim temperature, so the trim
alone sets the reading there. The fit leaves at most 0.05 °C from −35 to
115 °C at that point, 0.07 °C at −40 °C and 0.09 °C at 125 °C, where the
junction leakage that the sampling network draws from VEL grows faster than
the quadratic term.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Constant
     - Value
     - Unit
   * - A
     - 608.871
     - °C
   * - B
     - −288.755
     - °C
   * - C
     - −13.872
     - °C
   * - μ_30
     - 0.523554
     -

One count is 2.4 °C at N = 256, 0.30 °C at N = 2048 and 0.074 °C at
N = 8191.

5. Trim procedure
=================

The trim is found once per die at 30 °C and 1.80 V, and the same word is
used at every supply from 1.60 to 1.98 V.

1. Hold the die at 30 °C and the supply at 1.80 V.
2. Convert 8191 cycles and read T with the constants of section 4.
3. Choose the signed word that puts the 8191-cycle reading closest to
   30 °C. The reading rises with the word by about 0.04 °C a step, so a
   bisection over −128 to +127 finds the crossing in eight conversions.
   The six words from two below the crossing to two above it are then
   converted again and compared, because noise and the trim accumulator's
   own quantization can put the closest reading one or two words away.
   That is fourteen conversions in all.
4. Store the word and apply it on the trim pins at every conversion.

A word of w moves the effective V_BE by −(w/256)·ΔV_BE, an exact PTAT shift
of ±21 mV at the ends of its range. The 20 samples of the model needed words
from −16 to +28 (``make model-sources``). The trim's own error, the
unquantized reading with the chosen word less 30 °C, stays within 0.056 °C
(``make model-long``).

6. Accuracy
===========

The error after trim comes from the error model, whose parameters each
sample takes from one deck of block simulations at its corner: st_bias with
the extracted front-end, and the extracted sampling network and OTA with
its common-mode feedback. The network's capacitances are read as each group
moves in operation, so the model's α holds the network's wiring. The deck solves converged operating points at eight
temperatures from −40 to 125 °C and at seven temperatures between them. The
model solves the bias loop with each PNP's I_S, temperature law and β, the
resistor laws, and the current ratios and bias op-amp offset of each
temperature, loads VEL and VER with the current that the sampling network
draws from them, and converts through the bit-true loop with the capacitor
ratio, the OTA's finite gain, the offset left after CDS and kT/C noise. Its
V_BE stays within 0.009 mV and its ΔV_BE within 0.007 mV of the
transistors of its own deck from −40 to 125 °C over the 120 runs, at the
fit temperatures and between them, which is at most 0.017 °C of reading
(row model_check).

The worst error over −40 to 125 °C after the 30 °C trim, from 2048-cycle
conversions of 20 mismatch samples, is listed in the following table
(``make model-sources``, model).

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - 1.60 V
     - 1.98 V
     - Trim words
   * - tt
     - −0.767 to +0.507 °C
     - −0.767 to +0.507 °C
     - −16 to +14
   * - ss
     - −0.794 to +0.507 °C
     - −0.794 to +0.507 °C
     - −11 to +20
   * - ff
     - −0.694 to +0.507 °C
     - −0.674 to +0.507 °C
     - −22 to +8

Each entry is the range of the worst error of each sample. The worst is
−0.794 °C (ss, 1.60 V, sample 6). The limit is ±2.0 °C and the stretch
bound ±1.0 °C. The error curves of all 120 runs are shown below.

.. image:: model_error.png
   :width: 90%

The error sources, each re-evaluated alone on the 120 runs with every other
source at its ideal value, are listed in the following table (``make
model-budget``, model, without quantization and with the real-valued trim).
Each entry gives the worst error of any sample at any temperature and the
largest 3σ over the samples at one temperature, in °C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt
     - ss
     - ff
   * - QL/QR I_S and xti mismatch
     - −0.434 / 0.597
     - −0.417 / 0.574
     - −0.461 / 0.630
   * - Core current ratios QL/Q1, QR/Q1
     - −0.377 / 0.502
     - −0.423 / 0.564
     - −0.333 / 0.441
   * - Bias op-amp offset
     - −0.112 / 0.155
     - −0.113 / 0.157
     - −0.113 / 0.152
   * - OTA offset left by CDS
     - +0.110 / 0.332
     - +0.110 / 0.318
     - +0.110 / 0.334
   * - Network load on VEL and VER
     - +0.082 / 0.004
     - +0.090 / 0.004
     - +0.073 / 0.003
   * - Capacitor ratio and trim unit
     - −0.065 / 0.101
     - −0.062 / 0.098
     - −0.064 / 0.101
   * - Finite OTA gain
     - −0.058 / 0.007
     - −0.052 / 0.005
     - −0.064 / 0.008
   * - Q1/Q2 I_S and xti mismatch
     - −0.028 / 0.041
     - −0.027 / 0.041
     - −0.028 / 0.041
   * - Bias ratio Q2/Q1
     - −0.024 / 0.029
     - −0.027 / 0.033
     - −0.021 / 0.025
   * - Curvature of an ideal sample
     - −0.161 / 0.029
     - −0.094 / 0.029
     - −0.258 / 0.029
   * - Every source at once
     - −0.632 / 1.053
     - −0.605 / 1.052
     - −0.667 / 1.043
   * - Quantization and integer trim, 2048 cycles
     - −0.248 / 0.376
     - −0.243 / 0.423
     - −0.268 / 0.402

The I_S and xti mismatch of QL against QR and the core current ratios are
the two largest sources and of about the same size. The bias op-amp offset
and the OTA offset left by CDS follow at a quarter of them, and everything
else stays near or below 0.1 °C. The OTA offset left by CDS is one
transistor figure, the largest of ten samples of ``make cds-offset``
(21.1 µV a cycle with the extracted modulator), carried by every
sample with the sign that makes that sample's error worse, so its 3σ is the
spread of that choice and not of a measured residue. The residue's charge
enters every cycle, whatever the bit, because the sampling plates stay on
the summing nodes in both phases. Over 8191 cycles the worst errors are
−0.645 °C (tt), −0.719 °C (ss) and −0.603 °C (ff), so mismatch rather than
quantization sets most of the error (``make model-long``).

The model leaves out settling and charge injection, and its per-cycle
integrator gain is the finite-gain part alone (−524 to −743 ppm).
The whole per-cycle gain measured on transistors, INT switch charge
included, is +246 ppm at tt, −806 ppm at ss and −235 ppm at ff
(integrator_cycles bench, extracted front-end and modulator), and 1000 ppm
moves the 2048-cycle reading by at most 0.12 °C.

6.1 Transistors against the model
---------------------------------

The 256-cycle conversion of the whole sensor on transistors also gives a
reading far below one count. The charge that C_INT holds after the last
cycle, scaled by the integrator's own steps in that transient and with the
trim carries accounted for, is turned into the transistors' unquantized
reading. A short deck that instantiates the sensor exactly as the transient
does, and so draws the same mismatch sample, gives the error model that
sample's MIM units, OTA gain and offset and CDS residue, a deck of the
network alone adds the network's wiring, and the error model's unquantized
reading for the same VEL, VER, trim word and reset is the reference. The comparison is listed in section 11. It covers what the
model leaves out, such as settling, charge injection and the INT switch's
gain, while the count alone resolves only 2.4 °C.

7. Resolution
=============

The noise of the reading is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
spectra of the front-end and of the OTA in each phase are turned into the
variance of their samples at the phase ends, weighted by the bitstream, and
kT/C of the sampling capacitors is added (``make resolution``, extracted
front-end and modulator). The σ of a 2048-cycle reading is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Front-end
     - OTA
     - kT/C
     - Total
   * - tt, 1.80 V, 27 °C
     - 0.030 °C
     - 0.009 °C
     - 0.006 °C
     - 0.032 °C
   * - ss, 1.60 V, −40 °C
     - 0.039 °C
     - 0.009 °C
     - 0.005 °C
     - 0.041 °C
   * - ff, 1.98 V, 125 °C
     - 0.019 °C
     - 0.010 °C
     - 0.006 °C
     - 0.022 °C

The front-end term is mostly flicker noise of ΔV_BE below 100 Hz and leaves
out noise below 1 Hz. The noise stays well below one count of a 2048-cycle
conversion, 0.30 °C, so the reading's resolution at 2048 cycles is set by
quantization. A conversion of 8191 cycles gives a count of 0.074 °C.

8. Supply current
=================

The mean supply current while converting, from the conversion bench's
257-cycle transient of the whole sensor with the extracted front-end and
modulator (CI run of revision f550bcb), is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Current
     - Limit
   * - tt, 1.80 V, 27 °C
     - 13.8 µA
     - 24 µA
   * - ss, 1.60 V, −40 °C
     - 9.1 µA
     -
   * - ff, 1.98 V, 125 °C
     - 20.7 µA
     -

The current follows the PTAT unit current, which is 0.5 µA at tt. The
limit holds at tt, 1.80 V and 27 °C, and the other corners are given for
reference.

9. Start-up
===========

st_startup pulls PGATE down until a copy of the unit current overcomes a
long NMOS sink, and pulls again whenever it falls below. The copy is a
narrow unit stack at about 0.3 of the unit current, and the sink is 60
nfet_01v8 of 0.42/15 µm in series with their gates on VDD, so the release
needs no large resistor. It releases at 159, 156 and 130 nA of unit current
at tt, ss and ff, between the bias loop's low crossing (63.5, 79.5 and
36.1 nA) and its operating point, and draws 64, 51 and 67 nA
(``make loop-break``). The bias loop's settling time, from the startup
bench with the extracted front-end, is listed in the following table
(CI run of revision f550bcb, schematic start-up).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - From a 10 µs supply ramp
     - From a forced 50 nA
   * - tt, 1.80 V, 27 °C
     - 49.9 µs
     - 56.4 µs
   * - ss, 1.60 V, −40 °C
     - 77.1 µs
     - 126.8 µs
   * - ff, 1.98 V, 125 °C
     - 65.2 µs
     - 25.7 µs

The slowest crossed corner is fs at 125 °C and 1.60 V, at 168.1 µs from
the supply ramp, because the sink's channel capacitance holds the detector's
node high for 30 to 40 µs after the ramp (``make crossings``). The start-up
is not drawn yet. Its devices take 483 µm² of gate area, most of it the
sink's 378 µm², and about 2,000 µm² (92 × 22 µm) is estimated for its
layout from the design rules.
A conversion should start once the bias has settled, 200 µs after the
supply is up.

10. Layout
==========

Five of the analog leaves are drawn, each by a short Magic script with the
kit's generated devices, and each passes the kit's DRC in KLayout and
Magic's full rules and LVS against its schematic in its own configuration.
Every bench of the sensor simulates their extracted netlists. Their sizes,
as ``signoff run`` prints them in the CI run of revision f550bcb, are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 16 18

   * - Cell
     - Size
     - Area
     - Wiring
     - Own row
   * - st_frontend
     - 206.96 × 116.00 µm
     - 24,103 µm²
     - 1750 fF
     - core_dvbe
   * - st_sc_network
     - 148.11 × 165.38 µm
     - 24,495 µm²
     - 1872 fF
     - sampling_ratio
   * - st_ota
     - 84.16 × 101.94 µm
     - 8,579 µm²
     - 1153 fF
     - ota_alone_gain
   * - st_cmfb
     - 91.26 × 85.16 µm
     - 7,772 µm²
     - 528 fF
     - cmfb_sense_gain
   * - st_comparator
     - 45.70 × 21.05 µm
     - 962 µm²
     - 133 fF
     - decision_errors
   * - Sum
     -
     - 65,910 µm²
     -
     -

The sum is 82 % of the macro's goal of 0.08 mm². st_startup (about
2,000 µm² estimated), st_bias_amp, st_steering and the wiring between the
leaves are not drawn yet and must fit in the remaining 14,090 µm².

In st_frontend the twelve PMOS units lie in rows where each 1:5 group
shares its single partner's centroid, the PNPs form a 6 × 6 array whose
4 × 4 core gives Q1, Q2, QL and QR one unit in every row and column, and
R1, R2 and R3 are segments between dummies.

.. image:: st_frontend_layout.png
   :width: 90%

In st_sc_network the two halves alternate as a checkerboard in an 8 × 8
core inside a ring of dummy units. Each V_BE unit sits at the centroid of
its sixteen ΔV_BE units, C_INT fills the top two rows above a row of
dummies, and the reservoirs stand in the ring. The switches form one row
below the array, and the summing lines run in metal5 between the rows of
units.

.. image:: st_sc_network_layout.png
   :width: 70%

In st_ota the input pair runs A B B A six times in one row with a dummy at
each end,
in its own well on the tail node, and the sinks, cascodes and sources are
D A B B A D rows mirrored about the axis of the two signal paths. In
st_cmfb the switched plates stand as CSA1 CSB1 CSB2 CSA2 with the sense
capacitors at the ends, and the switches are mirrored about the outputs.

.. image:: st_ota_layout.png
   :width: 60%

.. image:: st_cmfb_layout.png
   :width: 60%

In st_comparator every device but the input pair stands in a column of a
pfet and an nfet on one gate net, the columns are mirrored about the input
pair's cross-quad, and Q and QB leave the two outer columns on identical
lanes.

.. image:: st_comparator_layout.png
   :width: 70%

11. Sign-off status
===================

The sensor is signed off by the command ``signoff``, which the project
needs and does not contain. ``make check`` runs it on every configuration
of the project, and only its verdict SIGNOFF PASS is signed off. The
verdicts of one CI run of revision f550bcb on a clean clone with an empty
HOME are listed in the following table. A CI run of revision bcd2ced,
before the model's CDS residue rose from 12.8 to 21.1 µV, gave the same
verdicts and figures but for the accuracy rows, and CI runs of revisions
e73d8e3 and d300965, whose layout scripts draw the same layouts, gave the
same verdicts and figures as that of f550bcb.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Configuration
     - Verdict
     - Contents
   * - st_frontend (drawn)
     - SIGNOFF PASS
     - DRC, LVS, extraction, the row core_dvbe and the planted layout fault
   * - st_sc_network (drawn)
     - SIGNOFF PASS
     - DRC, LVS, extraction and the row sampling_ratio
   * - st_ota (drawn)
     - SIGNOFF PASS
     - DRC, LVS, extraction and the row ota_alone_gain
   * - st_cmfb (drawn)
     - SIGNOFF PASS
     - DRC, LVS, extraction and the row cmfb_sense_gain
   * - st_comparator (drawn)
     - SIGNOFF PASS
     - DRC, LVS, extraction and the row decision_errors
   * - spread_tamer (whole sensor)
     - SIGNOFF PASS
     - Every row of the specification at tt, ss and ff, the project's own
       rows, and three planted faults. The CI run took 9 min 12 s on
       8 cores and 3484 s of CPU, most of it in eight conversion transients
       of 114801 to 120268 accepted time points and 505525 to 561907 Newton
       iterations each.

The rows of the specification, with their worst figure in that run, are
listed in the following table. "Extracted modulator" means st_sc_network,
st_ota, st_cmfb and st_comparator from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 24 22 24 30

   * - Row
     - Limit
     - Worst
     - Source
   * - accuracy
     - ±2.0 °C
     - −0.794 °C (ss, 1.60 V, sample 6)
     - model from block simulations, extracted front-end and modulator
   * - accuracy_stretch
     - ±1.0 °C, printed
     - −0.794 °C
     - model
   * - vbe_ptat
     - ±1 mV
     - −0.74 mV (ss)
     - extracted front-end, loaded by the extracted modulator
   * - bias_margin
     - ≥ 55°
     - 65.0° (ff)
     - extracted front-end and modulator, schematic op-amp and start-up
   * - bias_startup
     - ≤ 200 µs
     - 126.8 µs (ss)
     - extracted front-end and modulator, schematic start-up
   * - bias_offset
     - σ ≤ 1.0 mV
     - 0.57 mV (ss, −40 °C)
     - schematic op-amp, extracted front-end, 20 samples
   * - ota_gain
     - ≥ 66 dB
     - 70.7 dB (ss)
     - extracted front-end and modulator
   * - integrator_margin
     - ≥ 55°
     - 92.6° (ff)
     - extracted front-end and modulator
   * - cmfb_margin
     - ≥ 55°
     - 78.3° (ff)
     - extracted front-end and modulator
   * - conversion_typical, conversion
     - ±2 counts
     - 0 at tt, ss and ff
     - whole sensor with st_controller, extracted front-end and modulator,
       against the model
   * - supply_current
     - ≤ 24 µA
     - 13.8 µA (tt)
     - whole sensor, extracted front-end and modulator
   * - logic_bench, logic_checks
     - 0 failures, ≥ 100 outputs
     - 0 failures in 105297
     - RTL in Icarus
   * - flow_setup, flow_hold, flow_routing
     - ≥ 0 ns, ≥ 0 ns, 0
     - 97.17 ns, 0.104 ns, 0
     - routed in the stock flow, slow and fast, 5 % derate

The rows of the project's own, from the same run, are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 22 24 30

   * - Row
     - Limit
     - Worst
     - Source
   * - conversion_mismatch
     - ±2 counts
     - 0 on five samples at ss
     - whole sensor with st_controller, extracted front-end and modulator,
       against the model
   * - conversion_fine
     - ±0.15 °C
     - +0.025 (tt), −0.066 (ss), +0.097 °C (ff)
     - fine reading of the whole sensor against the error model's
       unquantized reading for the same sample
   * - conversion_fine_mismatch
     - ±0.15 °C
     - −0.080 °C (sample 5 of five at ss)
     - the same on the mismatch samples
   * - trim_step_plus, trim_step_minus
     - 0.8 to 1.2 C_S·ΔV_BE in size
     - +0.999, −0.997 (ss)
     - whole sensor, extracted front-end and modulator
   * - model_check
     - ±0.1 °C
     - −0.017 °C (ff)
     - model against its deck's transistors, −40 to 125 °C
   * - integrator_state_gain
     - ±1000 ppm
     - −806 ppm (ss)
     - integrator_cycles bench, extracted front-end and modulator
   * - core_dvbe
     - ±3 %
     - +1.25 % (ff)
     - st_frontend alone, extracted
   * - sampling_ratio
     - ±0.1 %
     - +0.011 % (ff)
     - st_sc_network alone, extracted
   * - ota_alone_gain
     - ≥ 66 dB
     - 71.1 dB (ff)
     - st_ota alone, extracted, common mode closed by kit devices
   * - cmfb_sense_gain
     - 0.95 to 1.05
     - 0.978 (ff)
     - st_cmfb alone, extracted
   * - decision_errors
     - 0
     - 0 at tt, ss and ff
     - st_comparator alone, extracted, ±1 mV decisions, holds and clears

The fine readings of the conversions, at transistor level with the
controller and the extracted front-end and modulator, are listed in the
following table beside the error model's unquantized readings for the same
sample, VEL, VER, trim word and reset, and the difference from the ideal
charge balance.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 15 15

   * - Run
     - Counts
     - Transistors
     - Error model
     - Difference
     - From the ideal balance
   * - tt, 27 °C
     - 133 / 133
     - 26.971 °C
     - 26.947 °C
     - +0.025 °C
     - +0.033 °C
   * - ss, −40 °C
     - 105 / 105
     - −40.228 °C
     - −40.162 °C
     - −0.066 °C
     - −0.010 °C
   * - ff, 125 °C, trim +100
     - 177 / 177
     - 132.490 °C
     - 132.394 °C
     - +0.097 °C
     - +0.024 °C
   * - ss, sample 1
     - 105 / 105
     - −40.463 °C
     - −40.396 °C
     - −0.067 °C
     - −0.071 °C
   * - ss, sample 2
     - 105 / 105
     - −39.782 °C
     - −39.721 °C
     - −0.062 °C
     - −0.107 °C
   * - ss, sample 3
     - 105 / 105
     - −40.001 °C
     - −39.938 °C
     - −0.063 °C
     - +0.087 °C
   * - ss, sample 4
     - 105 / 105
     - −40.282 °C
     - −40.222 °C
     - −0.060 °C
     - +0.117 °C
   * - ss, sample 5
     - 105 / 105
     - −39.931 °C
     - −39.852 °C
     - −0.080 °C
     - +0.116 °C

The planted faults, each a patch applied to a copy, are listed in the
following table, and every one is caught.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Fault
     - Slip
     - Caught by
   * - q2_base_bypass
     - Q2's bases tied to VSS, bypassing R2
     - row vbe_ptat (−1.71 mV at ff)
   * - core_unit_on_vel
     - one of QR's PMOS source rows wired to VEL in the layout, core ratio 2:4
     - LVS of the drawn front-end
   * - dvbe_unit_on_vss
     - one ΔV_BE sampling unit's bottom plate on VSS in the schematic and
       the layout of the network, α = 15.5
     - the model at tt, whose error leaves ±2.0 °C (+4.05 °C)
   * - trim_carry_late
     - the trim carry applied one bs = 1 cycle late
     - the controller bench (5166 failures)

Items still open stand in the project's pending list, with their reason.
The model's per-cycle integrator gain leaves out the INT switch's charge,
after three attempts to take it from the model's deck. The conversion
transient takes about 120000 time points and 540000 Newton iterations at
tt, about twice what a CI run on two slow cores can afford, and the step
control that halves it let the comparator's latch jump at ss. The
integrator settles to 437 ppm rather than 1e-4 within 4 µs of PHI2 at ss,
where both the front-end's recovery and the OTA's lower bandwidth with the
extracted network take part. None of these is a limit of the
specification.
