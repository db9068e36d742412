<!-- ---------------------------------------------------------------------------
     README.md  spread-tamer temperature sensor IP
     --------------------------------------------------------------------------- -->

# spread-tamer

spread-tamer is a die-temperature sensor IP for power-management chips on SKY130. Substrate PNPs (pnp_05v5_W3p40L3p40) produce a CTAT V_BE and a PTAT ΔV_BE, and a first-order incremental switched-capacitor ΔΣ modulator balances 16·ΔV_BE against V_BE. The count of ones after N cycles gives μ = N1/N, and the reading is T = A·μ + B with one fixed curvature correction, after a single PTAT trim at 30 °C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The emitter bias is β-compensated PTAT. The bias op-amp forces the ΔV_BE of Q1 and Q2, biased 1:5, across R1, and R2 = R1/p_eff in Q2's base makes the emitter current follow (1+β)/β. The core pair QL and QR then carries PTAT collector currents whatever the current gain of the substrate PNPs is. R3 bleeds a CTAT current from Q2 to cancel the temperature coefficient of res_high_po.

The controller st_controller (SystemVerilog in `rtl/`) resets the integrator, counts the bitstream over a programmed number of cycles and applies the trim word by bitstream trimming. The error model in `model/` takes its parameters from block simulations of each mismatch sample and gives the main figure, the error after the 30 °C trim over −40 to 125 °C.

## 1. Blocks

The signal path is shown below. Leaf cells are xschem schematics in `xschem/`, and the parents in `spice/` only wire them. st_frontend, st_sc_network, st_ota, st_cmfb and st_comparator are also drawn, each by its own Magic script in `layout/` and signed off by its own configuration in `signoff/`, and every bench simulates their extracted netlists.

```
  st_bias                               st_modulator
  -----------------------------------   ------------------------------------------
  st_startup ---+                       phases, INT_RST, TRIM_EN, TRIM_NEG
                v                               |
  st_bias_amp -> PGATE -> every block           v
     ^    ^       |                     st_steering <-------------------- BS
     VA   VB      v                             | switch controls          ^
  st_frontend: 12 PMOS stacks,                  v                          |
    Q1 Q2 QL QR, R1 R2 R3  -- VEL, VER -> st_sc_network --> st_ota --> st_comparator
                                          (C_S units,      (+ st_cmfb)  (reads the
                                           C_INT, CDS)                   C_INT plates)
```

The cells are listed in the following table.

| Cell | Contents |
|---|---|
| st_startup | Pulls PGATE down until a narrow copy of the unit stack overcomes a long nfet_01v8 sink, a current comparator that releases at 130 to 159 nA of unit current |
| st_bias_amp | Two-stage Miller op-amp, pfet_01v8_lvt input pair with its well on its source |
| st_frontend | 12 PMOS unit stacks (1+5 bias, 1+5 core), 4 PNP units each for Q1 Q2 QL QR, R1 R2 R3, drawn and extracted |
| st_sc_network | Per half 16 ΔV_BE, 1 V_BE and 1 trim unit of 250 fF, C_INT, NMOS switches (the V_BE unit's switch on VEL split in two against leakage), dummy switches on the C_INT plates, two units on each of VEL and VER as reservoirs, drawn and extracted |
| st_ota | Fully differential folded-cascode OTA, PMOS lvt input pair, drawn and extracted |
| st_cmfb | Switched-capacitor common-mode feedback and its VCM reference, drawn and extracted |
| st_comparator | StrongARM latch with an lvt input pair, SET and RESET gated by STROBE into a NAND SR latch cleared by CLR, drawn and extracted |
| st_steering | sky130_fd_sc_hd cells that gate the phases with BS, INT_RST and the trim inputs, and make INTB |

The top-level ports of `st_sensor` are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.60 to 1.98 V; VSS is the substrate |
| PHI1, PHI2 | in | Non-overlapping phases at 100 kHz |
| PHI1D, PHI2D | in | Delayed phases for bottom-plate sampling, 20 ns late |
| STROBE | in | Comparator clock in the gap after PHI2 |
| INT_RST | in | Integrator reset for one cycle, also clears the comparator |
| TRIM_EN, TRIM_NEG | in | Add ±C_S·ΔV_BE in the present bs = 1 cycle |
| BS | out | Bitstream, valid from STROBE to the next STROBE |

## 2. Results

st_frontend, st_sc_network, st_ota, st_cmfb and st_comparator are drawn, and every bench simulates their extracted netlists (capacitance only). st_startup, st_bias_amp and st_steering are simulated from their schematic netlists, with junction areas. The conversion transient runs st_controller through ngspice's d_cosim and Icarus Verilog, which resets the integrator, counts the 256 cycles and drives the trim unit. The model's count in the conversion rows comes from the charge-balance loop with the same trim word, fed with VEL and VER from the operating point of the same transient, so a mismatch sample meets its own model. The ff corner converts with the trim word +100.

The figures below come from one CI run of revision f550bcb on a clean clone with an empty HOME (`bash .ci/run`, which runs `make check`, that is `signoff run` on each drawn leaf's configuration and on signoff/spread_tamer.toml). All six configurations gave SIGNOFF PASS there, and every planted fault was caught. The run took 9 min 12 s on 8 cores and 3484 s of CPU. The commits after f550bcb change documents, the layout pictures and their plot script, one comment in signoff/spread_tamer.toml and the title line of a bench, and move the OTA and CMFB scripts' label procedures into the file of procedures that they share (both layouts compare equal). Clean-clone CI runs of revisions e73d8e3 and d300965, which hold all of these (d300965 also moves the OTA and CMFB trunk drawing into the shared file, and adds the per-cycle figures to the transient record), gave the same verdicts and figures in 9 min 10 s and 10 min 13 s. A CI run of revision bcd2ced, before the model's CDS residue rose from 12.8 to 21.1 µV, gave the same verdicts and the same figures but for the accuracy rows (worst −0.767 °C). Rows marked "own" belong to the project's configurations and not to the locked limits. The margin is taken at the worst corner. "Extracted modulator" means st_sc_network, st_ota, st_cmfb and st_comparator from their layouts.

| Row | Figure | Limit | tt | ss | ff | Worst, margin | From |
|---|---|---|---|---|---|---|---|
| vbe_ptat | V_BE error, −40 to 125 °C | ±1 mV | −0.66 to +0.03 mV | −0.74 to +0.04 mV | −0.64 to +0.02 mV | ss, 0.26 mV | extracted front-end, loaded by the extracted modulator |
| bias_margin | bias loop phase margin | ≥ 55° | 73.9° | 95.2° | 65.0° | ff, 10.0° | extracted front-end and modulator, schematic op-amp and start-up |
| bias_startup | settling from ramp / from 50 nA | ≤ 200 µs | 49.9 / 56.4 µs | 77.1 / 126.8 µs | 65.2 / 25.7 µs | ss, 73.2 µs | extracted front-end and modulator, schematic start-up and op-amp |
| bias_offset | σ of 20 samples at ss, −40 / 125 °C | ≤ 1.0 mV | | 0.57 / 0.54 mV | | ss, −40 °C, 0.43 mV | schematic op-amp, biased by st_bias with the extracted front-end |
| ota_gain | OTA DC gain | ≥ 66 dB | 71.9 dB | 70.7 dB | 71.9 dB | ss, 4.7 dB | extracted front-end and modulator |
| integrator_margin | PHI1 / PHI2 | ≥ 55° | 98.9° / 93.7° | 100.9° / 95.1° | 96.2° / 92.6° | ff, 37.6° | extracted front-end and modulator |
| cmfb_margin | PHI1 / PHI2 | ≥ 55° | 105.4° / 79.0° | 109.7° / 80.9° | 103.9° / 78.3° | ff, 23.3° | extracted front-end and modulator |
| conversion_typical, conversion | 256-cycle count of st_controller less the model's | ±2 counts | 0 (133 / 133) | 0 (105 / 105) | 0 (177 / 177, trim +100) | 2 counts | transistor level with the controller, extracted front-end and modulator, and model |
| conversion_mismatch (own) | the same, 5 mismatch samples at ss | ±2 counts | | 0, 0, 0, 0, 0 | | 2 counts | the same |
| conversion_fine (own) | reading from the count and the residue on C_INT less the error model's unquantized reading for the same sample | ±0.15 °C | +0.025 °C | −0.066 °C | +0.097 °C | ss, 0.084 °C | the same |
| conversion_fine_mismatch (own) | the same, 5 mismatch samples at ss | ±0.15 °C | | −0.067, −0.062, −0.063, −0.060, −0.080 °C | | sample 5, 0.070 °C | the same |
| supply_current | mean supply current while converting | ≤ 24 µA at tt | 13.8 µA | 9.1 µA | 20.7 µA | tt, 10.2 µA | transistor level, extracted front-end and modulator |
| trim_step_plus (own) | bs = 1 step change, TRIM_NEG low | +0.8 to +1.2 C_S·ΔV_BE | +1.000 | +0.999 | +1.000 | ss, 0.199 | transistor level, extracted front-end and modulator |
| trim_step_minus (own) | bs = 1 step change, TRIM_NEG high | −1.2 to −0.8 C_S·ΔV_BE | −1.001 | −0.997 | −1.001 | ss, 0.197 | the same |
| integrator_state_gain (own) | held-state gain a cycle | ±1000 ppm | +246 ppm | −806 ppm | −235 ppm | ss, 194 ppm | extracted front-end and modulator |
| core_dvbe (own, st_frontend) | V(VER) − V(VEL) against V_T·ln 5 | ±3 % | +1.18 % | +1.21 % | +1.25 % | ff, 1.75 % | extracted front-end alone |
| sampling_ratio (own, st_sc_network) | charge of the 16 ΔV_BE units against the V_BE unit, less 16, worse half | ±0.1 % | +0.008 % | +0.007 % | +0.011 % | ff, 0.089 % | extracted network alone |
| ota_alone_gain (own, st_ota) | DC gain, common mode closed by kit devices | ≥ 66 dB | 71.8 dB | 71.4 dB | 71.1 dB | ff, 5.1 dB | extracted OTA alone |
| cmfb_sense_gain (own, st_cmfb) | CMC step against an output common-mode step | 0.95 to 1.05 | 0.981 | 0.983 | 0.978 | ff, 0.028 | extracted CMFB alone |
| decision_errors (own, st_comparator) | wrong decisions at ±1 mV, holds and clears | 0 | 0 | 0 | 0 | | extracted comparator alone |
| accuracy | worst error after the 30 °C trim, 20 samples, 1.60 and 1.98 V | ±2.0 °C | −0.767 to +0.507 °C | −0.794 to +0.507 °C | −0.694 to +0.507 °C | ss, 1.206 °C | model from block simulations of each sample, extracted front-end and modulator |
| accuracy_stretch | the same | ±1.0 °C, printed only | | | | ss, 0.206 °C | model |
| model_check (own) | model reading less that of its deck's transistor V_BE and ΔV_BE, −40 to 125 °C, at and between the fit temperatures | ±0.1 °C | +0.012 to +0.014 °C | +0.012 to +0.014 °C | −0.017 to −0.015 °C | ff, 0.083 °C | model against its deck's transistors, extracted front-end and modulator |
| logic_bench | controller bench failures | 0 | 0 | | | | RTL, Icarus |
| logic_checks | controller outputs compared | ≥ 100 | 105297 | | | | RTL, Icarus |
| flow_setup | worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 97.17 ns (slow) | | | | routed, stock flow |
| flow_hold | worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.104 ns (fast) | | | | routed, stock flow |
| flow_routing | detailed-routing violations | 0 | 0 | | | | routed, stock flow |

The supply current is judged at tt alone, and the ss and ff figures are given for reference. Each drawn leaf also passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS against its schematic, in its own configuration. Their sizes, as signoff prints them, are listed in the following table.

| Cell | Size | Area | Extracted wiring | LVS | Picture |
|---|---|---|---|---|---|
| st_frontend | 206.96 × 116.00 µm | 24,103 µm² | 1750 fF | 81 devices, 7 ports | doc/st_frontend_layout.png |
| st_sc_network | 148.11 × 165.38 µm | 24,495 µm² | 1872 fF | 80 devices, 19 ports, 44 dummies dropped | doc/st_sc_network_layout.png |
| st_ota | 84.16 × 101.94 µm | 8,579 µm² | 1153 fF | 31 devices after merging | doc/st_ota_layout.png |
| st_cmfb | 91.26 × 85.16 µm | 7,772 µm² | 528 fF | 36 devices after merging | doc/st_cmfb_layout.png |
| st_comparator | 45.70 × 21.05 µm | 962 µm² | 133 fF | 43 devices, 8 ports | doc/st_comparator_layout.png |
| five drawn leaves | | 65,910 µm² | | | |

The five drawn leaves take 65,910 µm², 82 % of the macro's goal of 0.08 mm². The rest, 14,090 µm², must hold st_startup (about 2,000 µm² estimated from its 483 µm² of gate area), st_bias_amp, st_steering and the wiring between the leaves, none of which is drawn yet.

The conversion bench also reads the charge that C_INT holds at the end of each PHI2. The residue after the last cycle, scaled by the integrator's own steps in the same transient and with the trim carries accounted for, gives the transistors' reading far below one count. A short deck that instantiates st_sensor exactly as the transient does, and so draws the same mismatch sample, gives that sample's MIM units, OTA gain and offset and CDS residue to the error model. The network's wiring, which draws no mismatch, is added to the units from a deck of the network alone that reads each group as it moves in operation, as the model's own deck does. The rows conversion_fine and conversion_fine_mismatch hold the transistors' reading against the error model's unquantized reading for the same VEL, VER, trim word and reset. The ideal charge balance (α = 16, no finite gain, residue or state gain) is printed beside it. The fine readings of the same CI run are listed in the following table (transistor level with the controller, extracted front-end and modulator).

| Run | Count, model's count | Transistors | Error model | Difference | Ideal balance, difference |
|---|---|---|---|---|---|
| tt, 27 °C | 133 / 133 | 26.971 °C | 26.947 °C | +0.025 °C | +0.033 °C |
| ss, −40 °C | 105 / 105 | −40.228 °C | −40.162 °C | −0.066 °C | −0.010 °C |
| ff, 125 °C, trim +100 | 177 / 177 | 132.490 °C | 132.394 °C | +0.097 °C | +0.024 °C |
| ss, samples 1 to 5 | 105 each, equal to the model's | | | −0.067, −0.062, −0.063, −0.060, −0.080 °C | −0.071, −0.107, +0.087, +0.117, +0.116 °C |

The readings at ff include the trim word +100, which adds about 7 °C. The error model carries the network's α as extracted (16.001 at tt without mismatch) and the OTA's finite-gain loss (−607 ppm a cycle at tt, −689 ppm at ss), but not the INT switch's charge (pending as model_int_switch), so the transistors' whole state gain of +246, −806 and −235 ppm at tt, ss and ff stands between the two. At ss every run reads 0.06 to 0.08 °C below the error model. A diagnostic run of the ss conversion with a copy of signoff/spread_tamer.toml that leaves out the network's layout key, so with the network from its schematic and the other leaves extracted, read −0.084 °C, so that part comes from the extracted OTA, CMFB and comparator rather than from the network. The mismatch samples are new draws, because the extracted leaves number their devices afresh and ngspice draws a sample in the order in which a deck reads its devices.

The transient runs at reltol = 1e-4 with trtol = 7 and a 100 ns step limit. In that CI run it took 114801 to 120268 accepted and 24645 to 27318 rejected time points and 505525 to 561907 Newton iterations per transient (120268, 27008 and 538034 at tt), and 260 to 288 s of one thread with eight at once. With the modulator from its schematics, the CI run of revision 12a993e took 123430 to 130693 points and 575195 to 638284 iterations, so the extraction added no work in points and iterations. Run one at a time at tt on one machine (`make conversion-time`), the extracted modulator took 120268 points (466 a cycle), 27008 rejected and 538034 iterations (2085 a cycle) in 307.7 s against 130693 (507 a cycle), 33141 and 638284 (2474 a cycle) in 252.7 s on revision 24bd722 with the schematic modulator: 8 % fewer points and 16 % fewer iterations, but each iteration dearer with the extracted leaves' 652 wiring capacitors (the CPU times were taken with a CI run sharing the machine). On a machine of two cores as slow as the slowest seen, CI would still need about 160 minutes against its 120. Machines differ three to four times in CPU time for the same points, so the work is stated in points and iterations. At trtol = 70 with a 1 µs limit the transient takes about half the work, but the comparator's latch jumped into its other state at ss in one CI run, so that setting is not used and conversion_time stays in `signoff/pending`. Figures outside the rows, from the same run, are the integrator settling 4 µs into PHI2 (18 / 5.7 ppm at tt, 437 / 99 ppm at ss and 2.2 / 1.0 ppm at ff for a bs = 0 / bs = 1 step, from ota_loop, pending at ss), the dips of VEL and VER when the sampling network connects (VEL 88 / 121 mV at tt, 125 / 178 mV at ss and 45 / 56 mV at ff in PHI1 / PHI2, from integrator_cycles) and VEL 4 µs into each phase against an unloaded front-end, −2.8 / −0.6 µV at tt and −31 / +75 µV at ss (integrator_cycles).

The recorded runs outside CI are listed in the following table. Each names its command in doc/records.

| Run | Result |
|---|---|
| Crossed corners (`make crossings`) | On the present circuit with the extracted modulator, every row met at ss, 125 °C, 1.60 V; ff, 125 °C, 1.60 V; ff, −40 °C, 1.98 V; sf and fs at −40 °C (and at 125 °C for the bias loop and the start-up) and 1.60 V; ss with low R and C; ff with high R and C. The thinnest are bias_margin 60.1° (sf, 125 °C), bias_startup 168.1 µs (fs, 125 °C, from the supply ramp), the start-up's release 1.47 times the second crossing (ss with low R and C) and 1.46 times below the operating point (ff, −40 °C), vbe_ptat −0.76 mV (ss with low R and C), ota_gain 69.7 dB (fs, −40 °C), cmfb_margin 76.8° (ff, −40 °C) and supply current 20.3 µA (ff, 125 °C, 1.60 V). All seven conversions count exactly the model's count, with fine readings −0.116 (ss with low R and C) to +0.062 °C |
| Tolerance (`make tolerance`) | 133 against the model's 133 at tt at both reltol = 1e-3 and 1e-4, with fine readings −0.002 and +0.025 °C from the error model's (extracted modulator) |
| Loop break (`make loop-break`) | Crossings of V_A − V_B at 63.5 and 501 nA (tt), 79.5 and 351 nA (ss), 36.1 and 727 nA (ff), with the start-up releasing at 159, 156 and 130 nA, so exactly one crossing lies above the release level at every corner. The start-up draws 64, 51 and 67 nA. The bench holds the front-end and the start-up alone, so it was not rerun with the extracted modulator |
| Error model (`make model-sources`) | The 120 runs of the accuracy row, with the σ of every source the model reads, in doc/records/model_sources.txt. Worst −0.794 °C (ss, 1.60 V, sample 6), with the extracted modulator and 21.1 µV of CDS residue in every sample. A run takes 4.1 s of one thread on average and 9.7 s at most |
| Long model records (`make model-long`) | The trim reading's own error, at most 0.048 °C, and the worst error over 8191 cycles, −0.645 °C (tt), −0.719 °C (ss) and −0.603 °C (ff) |
| Model budget (`make model-budget`) | Each source alone on the 120 runs, worst and 3σ after trim at each corner. QL/QR I_S and xti mismatch (worst 0.42 to 0.46 °C, 3σ 0.57 to 0.63 °C) and the core current ratios (0.33 to 0.42 °C, 3σ 0.44 to 0.56 °C) lead, the bias op-amp offset and the CDS residue follow at 0.11 °C each |
| Model check at ss (`make model-check-ss`) | 40 samples at 1.60 and 1.98 V, all 80 operating-point sweeps converged, check within +0.0136 °C at and between the fit temperatures, errors after trim −0.858 to +0.802 °C |
| Readout fit (`make model-fit`) | A = 608.99 °C, B = −288.97 °C, C = −13.92 °C at tt, 1.80 V and without mismatch, within 0.05 °C from −35 to 115 °C and 0.09 °C at the ends. Fitted on the schematic modulator and not refitted, as the extracted network's α is 16.001 |
| Resolution (`make resolution`) | σ of the 2048-cycle reading 0.032 °C (tt), 0.041 °C (ss) and 0.022 °C (ff), an estimate from .noise and kT/C, extracted front-end and modulator. R1, R2 and R3 contribute noise in .noise |
| CDS offset (`make cds-offset`) | Signed drift left by correlated double sampling between −21.1 and +8.0 µV referred to the input over ten samples at tt with the extracted modulator (mean −7.3 µV), beyond the 20 µV of the error budget (pending as cds_residue), with an OTA offset σ of 2.2 mV. The model carries ±21.1 µV with the sign that makes each sample's error worse |
| Transient work (`make conversion-time`) | At tt, one run at a time on one machine: 120268 accepted and 27008 rejected points and 538034 Newton iterations (466, 105 and 2085 a cycle) in 307.7 s with the extracted modulator and the deck's trtol 7 and 100 ns limit; 54692, 9517 and 266140 (212, 37 and 1032 a cycle) in 151.8 s with trtol 70 and a 1 µs limit, which let the comparator's latch jump at ss and is not used; 130693, 33141 and 638284 (507, 129 and 2474 a cycle) in 252.7 s on revision 24bd722 with the schematic modulator; 130400, 32691 and 615788 in 195.4 s on revision d8bf93a, before the gated latch and the start-up's sink. A CI run shared the machine during the first two runs, so their CPU times are high |
| Network ratio under mismatch (`make sc-ratio-mismatch`) | The 16:1 charge ratio over five samples at tt, extracted: P half −0.030 to +0.066 %, N half −0.040 to +0.039 %, against the kit's MIM mismatch of 0.043 % a unit |
| OTA under mismatch (`make ota-offset`) | Five samples at tt, extracted: input offset −0.86 to +1.70 mV, gain 71.1 to 72.4 dB |
| CMFB under mismatch (`make cmfb-rejection`) | Five samples at tt, extracted: sense gain 0.9812 to 0.9814, differential to common mode 0.0008 to 0.0011 |
| Comparator under mismatch (`make comparator-offset`) | Ten samples at tt, extracted: offset σ 5.7 mV (−10.3 to +8.1 mV), against 3.9 mV on the schematic without wire loads over 30 samples, from the wiring load on its internal nodes |

## 3. Use

A fresh machine of the chip kind has the kit, xschem, ngspice, Magic, netgen, KLayout and signoff. The whole sensor converts, and prints its count and reading, with

    make convert                                 # tt, 1.80 V, 27 °C
    make convert CORNER=ss TEMP=125 VDD=1.6      # any corner, temperature and supply

which shows the transient's progress while it runs. The transient takes about 120000 time points and 540000 Newton iterations, from 4 to 30 minutes of one thread depending on the machine. The tests, the netlists, the layouts and the whole sign-off run with

    make check

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending`, which lists every limit not yet met and every part of the specification not yet built.

The controller's bench and its stock-flow run are `make logic` and `make flow` (about 3.5 minutes on two threads), and `make vectors` writes the bench's vectors from the charge-balance model.

The runs that are too long for CI are make targets, and each writes its record into `doc/records/`, failures too. They are listed in the following table.

| Target | Run |
|---|---|
| make crossings | Each block's shortest bench and one conversion at the crossed corners (benches/crossings.toml) |
| make tolerance | The conversion at tt at reltol 1e-3 and 1e-4 (benches/tolerance.toml) |
| make loop-break | V_A − V_B against the unit current at tt, ss and ff |
| make cds-offset | Zero-input integration on ten mismatch samples at tt |
| make comparator | Comparator, kickback and steering benches at tt, ss and ff |
| make layout-plot | The layout pictures doc/CELL_layout.png of the drawn leaves, from layout/plot_layout.py |
| make sc-ratio-mismatch | The network's 16:1 charge ratio over five mismatch samples at tt (extracted) |
| make ota-offset | The OTA's gain and input offset over five mismatch samples at tt (extracted) |
| make cmfb-rejection | The CMFB's sense gain and differential rejection over five mismatch samples at tt (extracted) |
| make comparator-offset | The comparator's decisions and offset over ten mismatch samples at tt (extracted) |
| make model-fit | The readout constants model/readout_constants.py, at tt, 1.80 V and without mismatch |
| make model-check CORNER=tt | The model at one corner without mismatch at both supply ends, against the accuracy limits |
| make model-sources | The accuracy row's 120 model runs and the σ of each source |
| make model-long | The trim reading's own error and the 8191-cycle error, from the runs of model-sources |
| make model-plot | The error curves doc/model_error.png, from the runs of model-sources |
| make model-budget | Each error source alone, worst and 3σ after trim at each corner, from the runs of model-sources |
| make model-check-ss | The model against its deck's transistors over 40 samples at ss and both supply ends |
| make conversion-time | The transient's time points, Newton iterations and CPU time at tt, alone, with the deck's step control, with trtol 70 and a 1 µs limit, and on revisions 24bd722 (schematic modulator) and d8bf93a |
| make resolution | The resolution estimate from .noise at tt, ss and ff |

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols |
| spice/ | Parents st_bias, st_modulator, st_sensor |
| layout/ | Magic scripts of the drawn leaves and the plot script |
| benches/ | ngspice benches, the conversion command and the configurations of the recorded runs |
| model/ | Error model (PNP law, bias loop, core, modulator, readout, trim) and the charge-balance loop |
| rtl/ | st_controller |
| tb/ | Controller bench and its vector generator |
| flow/ | Stock-flow configuration and constraints of st_controller |
| measure/ | Bitstream, trim-step, settling, state-gain, residue, controller-count and report readers |
| signoff/ | Sign-off configurations, locked limits, pending list |
| doc/ | Datasheet, design review, design notes, recorded runs, pictures |
| tests/ | Unit tests (cases/, fixtures/, faults/) |
