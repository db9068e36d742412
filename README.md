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
| st_sc_network | Per half 16 ΔV_BE, 1 V_BE and 1 trim unit of 250 fF, C_INT, NMOS switches (the V_BE unit's switch on VEL split in two against leakage), dummy switches on the C_INT plates, two units on each of VEL and VER as reservoirs |
| st_ota | Fully differential folded-cascode OTA, PMOS lvt input pair |
| st_cmfb | Switched-capacitor common-mode feedback and its VCM reference |
| st_comparator | StrongARM latch with an lvt input pair, SET and RESET gated by STROBE into a NAND SR latch cleared by CLR |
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

st_frontend is drawn, and every bench simulates its extracted netlist (capacitance only). The other cells are simulated from their schematic netlists, with junction areas and estimated wire loads. The conversion transient runs st_controller through ngspice's d_cosim and Icarus Verilog, which resets the integrator, counts the 256 cycles and drives the trim unit. The model's count in the conversion rows comes from the charge-balance loop with the same trim word, fed with VEL and VER from the operating point of the same transient, so a mismatch sample meets its own model. The ff corner converts with the trim word +100.

The figures below come from one CI run of revision 12a993e on a clean clone with an empty HOME (`bash .ci/run`, which runs `make check`, that is `signoff run signoff/st_frontend.toml` and `signoff run signoff/spread_tamer.toml`). Both configurations gave SIGNOFF PASS there, and every planted fault was caught. The commits after 12a993e change documents, records, one comment and how the conversion bench writes its decks (the counted transient's deck is unchanged to the byte), and a clean-clone CI run on revision 5e23ffa gave the same verdicts and figures in 7 min 14 s. Rows marked "own" belong to the project's configuration and not to the locked limits. The margin is taken at the worst corner.

| Row | Figure | Limit | tt | ss | ff | Worst, margin | From |
|---|---|---|---|---|---|---|---|
| vbe_ptat | V_BE error, −40 to 125 °C | ±1 mV | −0.66 to +0.03 mV | −0.74 to +0.04 mV | −0.64 to +0.02 mV | ss, 0.26 mV | extracted front-end |
| bias_margin | bias loop phase margin | ≥ 55° | 73.9° | 95.3° | 65.0° | ff, 10.0° | extracted front-end, schematic op-amp |
| bias_startup | settling from ramp / from 50 nA | ≤ 200 µs | 49.9 / 56.4 µs | 77.1 / 126.8 µs | 65.2 / 25.6 µs | ss, 73.2 µs | extracted front-end, schematic start-up |
| bias_offset | σ of 20 samples at ss, −40 / 125 °C | ≤ 1.0 mV | | 0.57 / 0.54 mV | | ss, −40 °C, 0.43 mV | schematic |
| ota_gain | OTA DC gain | ≥ 66 dB | 73.7 dB | 72.6 dB | 73.6 dB | ss, 6.6 dB | schematic |
| integrator_margin | PHI1 / PHI2 | ≥ 55° | 107.2° / 97.0° | 109.1° / 99.0° | 104.8° / 95.5° | ff, 40.5° | schematic, extracted front-end |
| cmfb_margin | PHI1 / PHI2 | ≥ 55° | 108.9° / 78.8° | 113.5° / 81.3° | 107.5° / 77.4° | ff, 22.4° | schematic, extracted front-end |
| conversion_typical, conversion | 256-cycle count of st_controller less the model's | ±2 counts | 0 (133 / 133) | 0 (105 / 105) | 0 (177 / 177, trim +100) | 2 counts | transistor level with the controller, extracted front-end, and model |
| conversion_mismatch (own) | the same, 5 mismatch samples at ss | ±2 counts | | 0, 0, 0, 0, 0 | | 2 counts | transistor level, extracted front-end, and model |
| conversion_fine (own) | reading from the count and the residue on C_INT less the error model's unquantized reading for the same sample | ±0.15 °C | +0.017 °C | −0.016 °C | +0.117 °C | ff, 0.033 °C | transistor level with the controller, extracted front-end, and model |
| conversion_fine_mismatch (own) | the same, 5 mismatch samples at ss | ±0.15 °C | | −0.003, +0.023, +0.005, +0.002, −0.046 °C | | sample 5, 0.104 °C | transistor level, extracted front-end, and model |
| supply_current | mean supply current while converting | ≤ 24 µA at tt | 13.7 µA | 9.2 µA | 20.5 µA | tt, 10.3 µA | transistor level, extracted front-end |
| trim_step_plus (own) | bs = 1 step change, TRIM_NEG low | +0.8 to +1.2 C_S·ΔV_BE | +0.999 | +0.998 | +0.999 | ss, 0.198 | transistor level |
| trim_step_minus (own) | bs = 1 step change, TRIM_NEG high | −1.2 to −0.8 C_S·ΔV_BE | −0.999 | −0.998 | −0.999 | ss, 0.198 | transistor level |
| integrator_state_gain (own) | held-state gain a cycle | ±1000 ppm | +358 ppm | −254 ppm | −377 ppm | ff, 623 ppm | schematic, extracted front-end |
| core_dvbe (own, st_frontend) | V(VER) − V(VEL) against V_T·ln 5 | ±3 % | +1.18 % | +1.21 % | +1.25 % | ff, 1.75 % | extracted front-end alone |
| accuracy | worst error after the 30 °C trim, 20 samples, 1.60 and 1.98 V | ±2.0 °C | −0.674 to +0.507 °C | −0.767 to +0.507 °C | −0.560 to +0.507 °C | ss, 1.233 °C | model from block simulations of each sample |
| accuracy_stretch | the same | ±1.0 °C, printed only | | | | ss, 0.233 °C | model |
| model_check (own) | model reading less that of its deck's transistor V_BE and ΔV_BE, −40 to 125 °C, at and between the fit temperatures | ±0.1 °C | +0.012 to +0.014 °C | +0.012 to +0.014 °C | −0.017 to −0.015 °C | ff, 0.083 °C | model against the schematic with the extracted front-end |
| logic_bench | controller bench failures | 0 | 0 | | | | RTL, Icarus |
| logic_checks | controller outputs compared | ≥ 100 | 105297 | | | | RTL, Icarus |
| flow_setup | worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 97.17 ns (slow) | | | | routed, stock flow |
| flow_hold | worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.104 ns (fast) | | | | routed, stock flow |
| flow_routing | detailed-routing violations | 0 | 0 | | | | routed, stock flow |

The supply current is judged at tt alone, and the ss and ff figures are given for reference. The front-end's own configuration also passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS with 81 devices and 7 ports. Its extracted wiring is 1750 fF on a block of 206.96 × 116.00 µm, whose picture is doc/st_frontend_layout.png. The start-up is not drawn yet. Its devices take 483 µm² of gate area, and about 2,000 µm² is estimated for its layout.

The conversion bench also reads the charge that C_INT holds at the end of each PHI2. The residue after the last cycle, scaled by the integrator's own steps in the same transient and with the trim carries accounted for, gives the transistors' reading far below one count. A short deck that instantiates st_sensor exactly as the transient does, and so draws the same mismatch sample, gives that sample's capacitors, OTA gain and offset and CDS residue to the error model, and the rows conversion_fine and conversion_fine_mismatch hold the transistors' reading against the error model's unquantized reading for the same VEL, VER, trim word and reset. The ideal charge balance (α = 16, no finite gain, residue or state gain) is printed beside it. The fine readings of the same CI run are listed in the following table (transistor level with the controller, extracted front-end).

| Run | Count, model's count | Transistors | Error model | Difference | Ideal balance, difference |
|---|---|---|---|---|---|
| tt, 27 °C | 133 / 133 | 26.950 °C | 26.933 °C | +0.017 °C | +0.011 °C |
| ss, −40 °C | 105 / 105 | −40.204 °C | −40.188 °C | −0.016 °C | +0.014 °C |
| ff, 125 °C, trim +100 | 177 / 177 | 132.528 °C | 132.411 °C | +0.117 °C | +0.062 °C |
| ss, samples 1 to 5 | 105 each, equal to the model's | | | −0.003, +0.023, +0.005, +0.002, −0.046 °C | +0.067, −0.088, +0.038, +0.045, −0.029 °C |

The readings at ff include the trim word +100, which adds about 7 °C. At ff the error model reads 0.055 °C below the ideal balance through its finite-gain loss of about −475 ppm a cycle, while the transistors' whole state gain there is −377 ppm with the INT switch's charge, which the model does not carry (pending as model_int_switch). The mismatch samples run at ss alone, because the transient's work was not halved (below). They are new draws: the start-up's sink added devices ahead of the rest of the netlist, and ngspice draws a sample in the order in which a deck reads its devices.

The transient runs at reltol = 1e-4 with trtol = 7 and a 100 ns step limit. In that CI run it took 123430 to 130693 accepted and 27724 to 33141 rejected time points and 575195 to 638284 Newton iterations per transient (130693, 33141 and 638284 at tt), and 346 to 367 s of one thread with eight at once. The whole CI run took 10 min 2 s on 8 cores and 3309 s of CPU. Machines differ three to four times in CPU time for the same points, so the work is stated in points and iterations. At trtol = 70 with a 1 µs limit the tt transient takes about 56000 points and 294000 iterations, half the work, but the comparator's latch jumped into its other state at ss in one CI run, so that setting is not used and conversion_time stays in `signoff/pending`. The start-up's sink and the latch's gates also made each iteration about a third dearer (291.5 against 212.1 s at tt on one machine, `make conversion-time`), so a machine of two cores as slow as the slowest seen would not finish CI within its two hours. Figures outside the rows, from the same run, are the integrator settling 4 µs into PHI2 (3.0 ppm at tt, 119 ppm at ss, under 1 ppm at ff, from ota_loop, pending at ss), the dips of VEL and VER when the sampling network connects (VEL 63 / 165 mV at tt, 94 / 230 mV at ss and 34 / 76 mV at ff in PHI1 / PHI2, from integrator_cycles) and VEL at the end of each phase against an unloaded front-end, within 1 µV at tt and −18.5 / −28.9 µV at ff (integrator_cycles).

The recorded runs outside CI are listed in the following table. Each names its command in doc/records.

| Run | Result |
|---|---|
| Crossed corners (`make crossings`) | On the present circuit, every row met at ss, 125 °C, 1.60 V; ff, 125 °C, 1.60 V; ff, −40 °C, 1.98 V; sf and fs at −40 °C (and at 125 °C for the bias loop and the start-up) and 1.60 V; ss with low R and C; ff with high R and C. The thinnest are bias_margin 60.2° (sf, 125 °C), bias_startup 168.1 µs (fs, 125 °C, from the supply ramp), the start-up's release 1.47 times the second crossing (ss with low R and C) and 1.46 times below the operating point (ff, −40 °C), vbe_ptat −0.76 mV (ss with low R and C), cmfb_margin 76.0° (ff, −40 °C) and supply current 20.1 µA (ff, 125 °C, 1.60 V). All seven conversions count exactly the model's count, with fine readings −0.066 to +0.071 °C |
| Tolerance (`make tolerance`) | 133 against the model's 133 at tt at both reltol = 1e-3 and 1e-4, with fine readings +0.003 and +0.017 °C from the error model's |
| Loop break (`make loop-break`) | Crossings of V_A − V_B at 63.5 and 501 nA (tt), 79.5 and 351 nA (ss), 36.1 and 727 nA (ff), with the start-up releasing at 159, 156 and 130 nA, so exactly one crossing lies above the release level at every corner. The start-up draws 64, 51 and 67 nA |
| Error model (`make model-sources`) | The 120 runs of the accuracy row, with the σ of every source the model reads, in doc/records/model_sources.txt. Worst −0.767 °C (ss, 1.60 V, sample 6). A run takes 3.4 s of one thread on average and 7.8 s at most |
| Long model records (`make model-long`) | The trim reading's own error, at most 0.045 °C, and the worst error over 8191 cycles, −0.520 °C (tt), −0.668 °C (ss) and +0.557 °C (ff) |
| Model budget (`make model-budget`) | Each source alone on the 120 runs, worst and 3σ after trim at each corner. QL/QR I_S and xti mismatch (worst 0.42 to 0.46 °C, 3σ 0.57 to 0.63 °C) and the core current ratios (0.33 to 0.42 °C, 3σ 0.44 to 0.56 °C) lead, the bias op-amp offset follows at 0.11 °C |
| Model check at ss (`make model-check-ss`) | 40 samples at 1.60 and 1.98 V, all 80 operating-point sweeps converged, check within +0.0137 °C at and between the fit temperatures, errors after trim −0.767 to +0.802 °C |
| Readout fit (`make model-fit`) | A = 608.99 °C, B = −288.97 °C, C = −13.92 °C at tt, 1.80 V and without mismatch, within 0.05 °C from −35 to 115 °C and 0.09 °C at the ends |
| Resolution (`make resolution`) | σ of the 2048-cycle reading 0.033 °C (tt), 0.042 °C (ss) and 0.024 °C (ff), an estimate from .noise and kT/C, on the present circuit. R1, R2 and R3 contribute noise in .noise |
| CDS offset (`make cds-offset`) | Signed drift left by correlated double sampling between −11.4 and +6.0 µV referred to the input over ten samples at tt, against 20 µV, with an OTA offset σ of 2.6 mV. The model carries ±12.8 µV, the largest of this and the former draw, with the sign that makes each sample's error worse |
| Transient work (`make conversion-time`) | At tt, one run at a time on one machine: 130693 accepted and 33141 rejected points, 638284 Newton iterations and 291.5 s with the deck's trtol 7 and 100 ns limit; 55796, 10091, 294189 and 119.0 s with trtol 70 and a 1 µs limit, which let the comparator's latch jump at ss and is not used; 130400, 32691, 615788 and 212.1 s on revision d8bf93a. The start-up's sink and the latch's gates cost 37 % more CPU time for nearly the same points |

## 3. Use

A fresh machine of the chip kind has the kit, xschem, ngspice, Magic, netgen, KLayout and signoff. The whole sensor converts, and prints its count and reading, with

    make convert                                 # tt, 1.80 V, 27 °C
    make convert CORNER=ss TEMP=125 VDD=1.6      # any corner, temperature and supply

which shows the transient's progress while it runs. The transient takes about 130000 time points and 640000 Newton iterations, from 4 to 30 minutes of one thread depending on the machine. The tests, the netlists, the front-end layout and the whole sign-off run with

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
| make conversion-time | The transient's time points, Newton iterations and CPU time at tt, alone, with the deck's step control, with trtol 70 and a 1 µs limit, and on revision d8bf93a |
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
