<!-- ---------------------------------------------------------------------------
     README.md  spread-tamer temperature sensor IP
     --------------------------------------------------------------------------- -->

# spread-tamer

spread-tamer is a die-temperature sensor IP for power-management chips on SKY130. Substrate PNPs (pnp_05v5_W3p40L3p40) produce a CTAT V_BE and a PTAT ΔV_BE, and a first-order incremental switched-capacitor ΔΣ modulator balances 16·ΔV_BE against V_BE. The count of ones after N cycles gives μ = N1/N, and the reading is T = A·μ + B with one fixed curvature correction, after a single PTAT trim at 30 °C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The emitter bias is β-compensated PTAT. The bias op-amp forces the ΔV_BE of Q1 and Q2, biased 1:5, across R1, and R2 = R1/p_eff in Q2's base makes the emitter current follow (1+β)/β. The core pair QL and QR then carries PTAT collector currents whatever the current gain of the substrate PNPs is. R3 bleeds a CTAT current from Q2 to cancel the temperature coefficient of res_high_po.

The controller st_controller (SystemVerilog in `rtl/`) resets the integrator, counts the bitstream over a programmed number of cycles and applies the trim word by bitstream trimming. The error model in `model/` takes its parameters from block simulations of each mismatch sample and gives the main figure, the error after the 30 °C trim over −40 to 125 °C.

## 1. Blocks

The signal path is shown below. Leaf cells are xschem schematics in `xschem/`, and the parents in `spice/` only wire them. st_frontend is also drawn, by the Magic script `layout/st_frontend.tcl`, and every bench simulates its extracted netlist.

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
| st_startup | Pulls PGATE down until a unit-current copy exceeds about 0.19 µA, sensed by a narrow stack at a fifth of the unit current |
| st_bias_amp | Two-stage Miller op-amp, pfet_01v8_lvt input pair with its well on its source |
| st_frontend | 12 PMOS unit stacks (1+5 bias, 1+5 core), 4 PNP units each for Q1 Q2 QL QR, R1 R2 R3, drawn and extracted |
| st_sc_network | Per half 16 ΔV_BE, 1 V_BE and 1 trim unit of 250 fF, C_INT, NMOS switches (the V_BE unit's switch on VEL split in two against leakage), dummy switches on the C_INT plates, two units on each of VEL and VER as reservoirs |
| st_ota | Fully differential folded-cascode OTA, PMOS lvt input pair |
| st_cmfb | Switched-capacitor common-mode feedback and its VCM reference |
| st_comparator | StrongARM latch with an lvt input pair, SR latch cleared by CLR |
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

st_frontend is drawn, and every bench simulates its extracted netlist (capacitance only). Both configurations gave SIGNOFF PASS in the CI run of this revision, and every planted fault was caught. The other cells are simulated from their schematic netlists, with junction areas and estimated wire loads. The conversion transient runs st_controller through ngspice's d_cosim and Icarus Verilog, which resets the integrator, counts the 256 cycles and drives the trim unit. The model's count in the conversion rows comes from the model's charge-balance loop with the same trim word, fed with VEL and VER from the operating point of the same transient, so a mismatch sample meets its own model. The ff corner converts with the trim word +100.

The figures of the rows are listed in the following table, from the CI run of this revision (`make check`, which runs `signoff run signoff/spread_tamer.toml` and `signoff run signoff/st_frontend.toml`). Rows marked "own" belong to the project's configuration and not to the locked limits. The margin is taken at the worst corner.

| Row | Figure | Limit | tt | ss | ff | Worst, margin | From |
|---|---|---|---|---|---|---|---|
| vbe_ptat | V_BE error, −40 to 125 °C | ±1 mV | −0.66 to +0.03 mV | −0.74 to +0.04 mV | −0.64 to +0.02 mV | ss, 0.26 mV | extracted front-end |
| bias_margin | bias loop phase margin | ≥ 55° | 73.9° | 95.5° | 65.0° | ff, 10.0° | extracted front-end, schematic op-amp |
| bias_startup | settling from ramp / from 50 nA | ≤ 200 µs | 47.8 / 53.8 µs | 50.5 / 130.5 µs | 16.4 / 24.9 µs | ss, 69.5 µs | extracted front-end, schematic start-up |
| bias_offset | σ of 20 samples at ss, −40 / 125 °C | ≤ 1.0 mV | | 0.66 / 0.65 mV | | ss, −40 °C, 0.34 mV | schematic |
| ota_gain | OTA DC gain | ≥ 66 dB | 73.7 dB | 72.6 dB | 73.6 dB | ss, 6.6 dB | schematic |
| integrator_margin | PHI1 / PHI2 | ≥ 55° | 107.2° / 97.0° | 109.1° / 99.0° | 104.8° / 95.5° | ff, 40.5° | schematic, extracted front-end |
| cmfb_margin | PHI1 / PHI2 | ≥ 55° | 108.9° / 78.8° | 113.5° / 81.3° | 107.5° / 77.4° | ff, 22.4° | schematic, extracted front-end |
| conversion_typical, conversion | 256-cycle count of st_controller less the model's | ±2 counts | 0 (133 / 133) | 0 (105 / 105) | 0 (177 / 177, trim +100) | 2 counts | transistor level with the controller, extracted front-end, and model |
| conversion_mismatch (own) | the same, 5 mismatch samples at tt | ±2 counts | 0, 0, 0, 0, 0 | | | 2 counts | transistor level, extracted front-end, and model |
| conversion_fine (own) | reading from the count and the residue on C_INT less the model's unquantized reading | ±0.15 °C | +0.011 °C | +0.014 °C | +0.062 °C | ff, 0.088 °C | transistor level with the controller, extracted front-end, and model |
| conversion_fine_mismatch (own) | the same, 5 mismatch samples at tt | ±0.15 °C | −0.078, −0.038, +0.051, +0.010, +0.027 °C | | | sample 1, 0.072 °C | transistor level, extracted front-end, and model |
| supply_current | mean supply current while converting | ≤ 24 µA at tt | 13.7 µA | 9.2 µA | 20.5 µA | tt, 10.3 µA | transistor level, extracted front-end |
| trim_step_plus (own) | bs = 1 step change, TRIM_NEG low | +0.8 to +1.2 C_S·ΔV_BE | +0.999 | +0.998 | +0.999 | ss, 0.198 | transistor level |
| trim_step_minus (own) | bs = 1 step change, TRIM_NEG high | −1.2 to −0.8 C_S·ΔV_BE | −0.999 | −0.998 | −0.999 | ss, 0.198 | transistor level |
| integrator_state_gain (own) | held-state gain a cycle | ±1000 ppm | +358 ppm | −254 ppm | −377 ppm | ff, 623 ppm | schematic, extracted front-end |
| core_dvbe (own, st_frontend) | V(VER) − V(VEL) against V_T·ln 5 | ±3 % | +1.18 % | +1.21 % | +1.25 % | ff, 1.75 % | extracted front-end alone |
| accuracy | worst error after the 30 °C trim, 20 samples, 1.60 and 1.98 V | ±2.0 °C | −0.691 to +0.634 °C | −0.883 to −0.196 °C | −0.696 to +0.634 °C | ss, 1.117 °C | model from block simulations of each sample |
| accuracy_stretch | the same | ±1.0 °C, printed only | | | | ss, 0.117 °C | model |
| model_check (own) | model reading less that of its deck's transistor V_BE and ΔV_BE, −40 to 125 °C | ±0.1 °C | +0.012 to +0.013 °C | +0.012 to +0.013 °C | −0.017 to −0.015 °C | ff, 0.083 °C | model against the schematic with the extracted front-end |
| logic_bench | controller bench failures | 0 | 0 | | | | RTL, Icarus |
| logic_checks | controller outputs compared | ≥ 100 | 105297 | | | | RTL, Icarus |
| flow_setup | worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 97.17 ns (slow) | | | | routed, stock flow |
| flow_hold | worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.104 ns (fast) | | | | routed, stock flow |
| flow_routing | detailed-routing violations | 0 | 0 | | | | routed, stock flow |

The supply current is judged at tt alone, and the ss and ff figures are given for reference. The front-end's own configuration also passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS with 81 devices and 7 ports. Its extracted wiring is 1750 fF on a block of 206.96 × 116.00 µm, whose picture is doc/st_frontend_layout.png.

The conversion bench also reads the charge that C_INT holds at the end of each PHI2. The residue after the last cycle, scaled by the integrator's own steps in the same transient and with the trim carries accounted for, gives the transistors' reading far below one count, and the rows conversion_fine and conversion_fine_mismatch hold it against the model's unquantized reading for the same VEL, VER, trim word and reset. The fine readings of that CI run are listed in the following table (transistor level with the controller, extracted front-end).

| Run | Count, model's count | Transistors | Model | Difference |
|---|---|---|---|---|
| tt, 27 °C | 133 / 133 | 27.097 °C | 27.086 °C | +0.011 °C |
| ss, −40 °C | 105 / 105 | −40.042 °C | −40.056 °C | +0.014 °C |
| ff, 125 °C, trim +100 | 177 / 177 | 132.654 °C | 132.592 °C | +0.062 °C |
| tt, samples 1 to 5 | 133, 133, 133, 133, 132, each equal to the model's | | | −0.078, −0.038, +0.051, +0.010, +0.027 °C |

The readings at ff include the trim word +100, which adds about 7 °C. The transient runs at reltol = 1e-4, because at 1e-3 a few cycles lost their charge balance at −40 °C. It took between 1152 and 1287 s of one thread per run in that CI run (1611 to 1757 s in a later clean-clone run on a slower machine, where the bench's former 30-minute limit stopped the conversions), where eight transients share eight cores with the model's 120 runs and the stock flow, against ten minutes in the CI budget, and the whole CI run took 31.8 minutes on 8 cores against 30 (both listed in `signoff/pending`). Figures outside the rows, from the same run, are the integrator settling 4 µs into PHI2 (3.6 ppm at tt, 119 ppm at ss, under 1 ppm at ff, from ota_loop, pending at ss), the dips of VEL and VER when the sampling network connects (VEL 63 / 165 mV at tt, 94 / 230 mV at ss and 34 / 76 mV at ff in PHI1 / PHI2, from integrator_cycles) and VEL at the end of each phase against an unloaded front-end, within 1 µV at tt and −18.5 / −28.9 µV at ff (integrator_cycles).

The recorded runs outside CI are listed in the following table. Each names its command in doc/records.

| Run | Result |
|---|---|
| Crossed corners (`make crossings`) | Made before the V_BE switches on VEL were split and the start-up's sense copy narrowed, and not repeated since. Every row met at ss, 125 °C, 1.60 V; ff, 125 °C, 1.60 V; ff, −40 °C, 1.98 V; sf and fs at −40 °C (125 °C for the bias loop) and 1.60 V; ss with low R and C; ff with high R and C. The thinnest are bias_margin 61.2° (sf, 125 °C), vbe_ptat −0.76 mV (ss with low R and C), cmfb_margin 76.0° (ff, −40 °C) and supply current 20.5 µA (ff, 125 °C, 1.60 V). All seven conversions count exactly the model's count |
| Tolerance (`make tolerance`) | 133 against the model's 133 at tt at both reltol = 1e-3 and 1e-4, with fine readings −0.002 and +0.011 °C from the model's |
| Loop break (`make loop-break`) | Crossings of V_A − V_B at 63.5 and 501 nA (tt), 79.5 and 351 nA (ss), 36.1 and 727 nA (ff), with the start-up releasing at 194, 200 and 176 nA, so exactly one crossing lies above the release level at every corner. The start-up draws 88, 59 and 112 nA |
| Error model (`make model-sources`) | The 120 runs of the accuracy row, with the σ of every source the model reads, in doc/records/model_sources.txt. Worst −0.883 °C (ss, 1.60 V, sample 15). A run takes 5.3 s of one thread on average and 7.6 s at most |
| Long model records (`make model-long`) | The trim reading's own error, at most 0.056 °C, and the worst error over 8191 cycles, −0.612 °C (tt), −0.760 °C (ss) and +0.684 °C (ff) |
| Model budget (`make model-budget`) | Each source alone on the 120 runs, worst and 3σ after trim at each corner. QL/QR I_S and xti mismatch (worst +0.54 to +0.62 °C) and the core current ratios (+0.47 to +0.60 °C) lead, the bias op-amp offset follows at 0.15 °C |
| Model check at ss (`make model-check-ss`) | 40 samples at 1.60 and 1.98 V, all 80 operating-point sweeps converged, check within +0.0127 °C |
| Readout fit (`make model-fit`) | A = 608.87 °C, B = −288.76 °C, C = −13.87 °C at tt, 1.80 V and without mismatch, within 0.05 °C from −35 to 115 °C and 0.09 °C at the ends |
| Resolution (`make resolution`) | σ of the 2048-cycle reading 0.033 °C (tt), 0.042 °C (ss) and 0.024 °C (ff), an estimate from .noise and kT/C. R1, R2 and R3 contribute noise in .noise |
| CDS offset (`make cds-offset`) | Drift left by correlated double sampling between 1.1 and 14.2 µV referred to the input over ten samples at tt, against 20 µV, with an OTA offset σ of 1.9 mV. The model carries −14.2 µV a cycle in every sample |
| Transient CPU time (`make conversion-time`) | 1374 s at tt with the deck's trtol 7 and 100 ns step limit, and 592 s with trtol 70 and a 1 µs limit, which lets the comparator's latch jump at ss and is not used. Made before the V_BE switches were split |

## 3. Use

A fresh machine of the chip kind has the kit, xschem, ngspice, Magic, netgen, KLayout and signoff. The whole sensor converts, and prints its count and reading, with

    make convert                                 # tt, 1.80 V, 27 °C
    make convert CORNER=ss TEMP=125 VDD=1.6      # any corner, temperature and supply

which shows the transient's progress while it runs, for about 22 minutes on one thread. The tests, the netlists, the front-end layout and the whole sign-off run with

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
| make layout-plot | The layout picture doc/st_frontend_layout.png, from layout/plot_layout.py |
| make model-fit | The readout constants model/readout_constants.py, at tt, 1.80 V and without mismatch |
| make model-check CORNER=tt | The model at one corner without mismatch at both supply ends, against the accuracy limits |
| make model-sources | The accuracy row's 120 model runs and the σ of each source |
| make model-long | The trim reading's own error and the 8191-cycle error, from the runs of model-sources |
| make model-plot | The error curves doc/model_error.png, from the runs of model-sources |
| make model-budget | Each error source alone, worst and 3σ after trim at each corner, from the runs of model-sources |
| make model-check-ss | The model against its deck's transistors over 40 samples at ss and both supply ends |
| make conversion-time | The transient's CPU time at tt, alone, with the deck's step control and with trtol 70 and a 1 µs limit |
| make resolution | The resolution estimate from .noise at tt, ss and ff |

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols |
| spice/ | Parents st_bias, st_modulator, st_sensor |
| layout/ | Magic script of the front-end and its plot script |
| benches/ | ngspice benches, the conversion command and the configurations of the recorded runs |
| model/ | Error model (PNP law, bias loop, core, modulator, readout, trim) and the charge-balance loop |
| rtl/ | st_controller |
| tb/ | Controller bench and its vector generator |
| flow/ | Stock-flow configuration and constraints of st_controller |
| measure/ | Bitstream, trim-step, settling, state-gain, residue, controller-count and report readers |
| signoff/ | Sign-off configurations, locked limits, pending list |
| doc/ | Datasheet, design review, design notes, recorded runs, pictures |
| tests/ | Unit tests (cases/, fixtures/, faults/) |
