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
| vbe_ptat | V_BE error, −40 to 125 °C | ±1 mV | −0.66 to +0.03 mV | −0.74 to +0.04 mV | −0.65 to +0.02 mV | ss, 0.26 mV | extracted front-end |
| bias_margin | bias loop phase margin | ≥ 55° | 73.3° | 94.7° | 65.2° | ff, 10.2° | extracted front-end, schematic op-amp |
| bias_startup | settling from ramp / from 50 nA | ≤ 200 µs | 49.7 / 55.2 µs | 58.6 / 110.5 µs | 16.0 / 24.5 µs | ss, 89.5 µs | extracted front-end, schematic start-up |
| bias_offset | σ of 20 samples at ss, −40 / 125 °C | ≤ 1.0 mV | | 0.60 / 0.59 mV | | ss, −40 °C, 0.40 mV | schematic |
| ota_gain | OTA DC gain | ≥ 66 dB | 73.7 dB | 72.6 dB | 73.6 dB | ss, 6.6 dB | schematic |
| integrator_margin | PHI1 / PHI2 | ≥ 55° | 107.3° / 97.0° | 109.1° / 99.1° | 104.9° / 95.5° | ff, 40.5° | schematic, extracted front-end |
| cmfb_margin | PHI1 / PHI2 | ≥ 55° | 108.9° / 78.9° | 113.6° / 81.3° | 107.5° / 77.4° | ff, 22.4° | schematic, extracted front-end |
| conversion_typical, conversion | 256-cycle count of st_controller less the model's | ±2 counts | 0 (133 / 133) | 0 (105 / 105) | 0 (177 / 177, trim +100) | 2 counts | transistor level with the controller, extracted front-end, and model |
| conversion_mismatch (own) | the same, 5 mismatch samples at tt | ±2 counts | 0, −1, 0, 0, 0 | | | sample 2, 1 count | transistor level, extracted front-end, and model |
| supply_current | mean supply current while converting | ≤ 24 µA at tt | 14.1 µA | 9.5 µA | 21.0 µA | tt, 9.9 µA | transistor level, extracted front-end |
| trim_step_plus (own) | bs = 1 step change, TRIM_NEG low | +0.8 to +1.2 C_S·ΔV_BE | +0.999 | +0.999 | +1.001 | ff, 0.199 | transistor level |
| trim_step_minus (own) | bs = 1 step change, TRIM_NEG high | −1.2 to −0.8 C_S·ΔV_BE | −1.000 | −0.998 | −1.001 | ff, 0.199 | transistor level |
| integrator_state_gain (own) | held-state gain a cycle | ±1000 ppm | +370 ppm | −235 ppm | −367 ppm | tt, 630 ppm | schematic, extracted front-end |
| core_dvbe (own, st_frontend) | V(VER) − V(VEL) against V_T·ln 5 | ±3 % | +1.18 % | +1.21 % | +1.25 % | ff, 1.75 % | extracted front-end alone |
| accuracy | worst error after the 30 °C trim, 20 samples, 1.60 and 1.98 V | ±2.0 °C | −0.658 to +0.596 °C | −0.715 to +0.301 °C | −0.608 to +0.596 °C | ss, 1.285 °C | model from block simulations of each sample |
| accuracy_stretch | the same | ±1.0 °C, printed only | | | | ss, 0.285 °C | model |
| logic_bench | controller bench failures | 0 | 0 | | | | RTL, Icarus |
| logic_checks | controller outputs compared | ≥ 100 | 105297 | | | | RTL, Icarus |
| flow_setup | worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 97.17 ns (slow) | | | | routed, stock flow |
| flow_hold | worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.104 ns (fast) | | | | routed, stock flow |
| flow_routing | detailed-routing violations | 0 | 0 | | | | routed, stock flow |

The supply current is judged at tt alone, and the ss and ff figures are given for reference. The front-end's own configuration also passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS with 81 devices and 7 ports. Its extracted wiring is 1750 fF on a block of 206.96 × 116.00 µm, whose picture is doc/st_frontend_layout.png.

The conversion bench also prints the reading T = A·μ + B with the first estimates A = 608 °C and B = −288 °C, which gave 27.9 °C at tt (27 °C), −38.6 °C at ss (−40 °C) and 132.4 °C at ff (125 °C, where the trim word +100 adds about 7 °C), and the analysis time of the 258-cycle transient on one thread. The transient runs at reltol = 1e-4, because at 1e-3 a few cycles lost their charge balance at −40 °C. It took between 1074 and 1250 s per run in that CI run, where eight transients share eight cores with the model's 120 runs and the stock flow, against ten minutes in the CI budget, and the whole CI run took 34 minutes on 8 cores against 30 (both listed in `signoff/pending`). Figures outside the rows, from the same run, are the integrator settling 4 µs into PHI2 (3.6 ppm at tt, 132 ppm at ss, under 1 ppm at ff, from ota_loop, pending at ss) and the dips of VEL and VER when the sampling network connects (VEL 114 / 181 mV at tt, 143 / 234 mV at ss and 64 / 113 mV at ff in PHI1 / PHI2, from integrator_cycles).

The recorded runs outside CI are listed in the following table. Each names its command in doc/records.

| Run | Result |
|---|---|
| Crossed corners (`make crossings`) | Every row met at ss, 125 °C, 1.60 V; ff, 125 °C, 1.60 V; ff, −40 °C, 1.98 V; sf and fs at −40 °C (125 °C for the bias loop) and 1.60 V; ss with low R and C; ff with high R and C. The thinnest are bias_margin 61.2° (sf, 125 °C), vbe_ptat −0.76 mV (ss with low R and C), cmfb_margin 76.0° (ff, −40 °C) and supply current 20.5 µA (ff, 125 °C, 1.60 V). All seven conversions count exactly the model's count |
| Tolerance (`make tolerance`) | 133 against the model's 133 at tt at both reltol = 1e-3 and 1e-4 |
| Loop break (`make loop-break`) | Crossings of V_A − V_B at 63.5 and 501 nA (tt), 79.5 and 351 nA (ss), 36.1 and 727 nA (ff), with the start-up releasing at 183, 179 and 174 nA, so exactly one crossing lies above the release level at every corner |
| Error model (`make model-sources`) | The 120 runs of the accuracy row, with the σ of every source the model reads, in doc/records/model_sources.txt. Worst −0.715 °C (ss, sample 13). A run takes 9.7 s of one thread on average and 12.7 s at most |
| Long model records (`make model-long`) | The trim reading's own error, at most 0.024 °C, and the worst error over 8191 cycles, −0.558 °C (tt), −0.683 °C (ss) and +0.646 °C (ff) |
| Readout fit (`make model-fit`) | A = 608.73 °C, B = −288.74 °C, C = −12.08 °C at tt, 1.80 V and without mismatch, within 0.06 °C |
| Resolution (`make resolution`) | σ of the 2048-cycle reading 0.033 °C (tt), 0.042 °C (ss) and 0.024 °C (ff), an estimate from .noise and kT/C. R1, R2 and R3 contribute noise in .noise |
| CDS offset (`make cds-offset`) | Drift left by correlated double sampling between 1.1 and 14.2 µV referred to the input over ten samples at tt, against 20 µV, with an OTA offset σ of 1.9 mV |

## 3. Use

A fresh machine of the chip kind has the kit, xschem, ngspice, Magic, netgen, KLayout and signoff. The whole sensor converts, and prints its count and reading, with

    make convert                                 # tt, 1.80 V, 27 °C
    make convert CORNER=ss TEMP=125 VDD=1.6      # any corner, temperature and supply

which shows the transient's progress while it runs, for about a quarter of an hour. The tests, the netlists, the front-end layout and the whole sign-off run with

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
| measure/ | Bitstream, trim-step, settling, state-gain, controller-count and report readers |
| signoff/ | Sign-off configurations, locked limits, pending list |
| doc/ | Datasheet, design review, design notes, recorded runs, pictures |
| tests/ | Unit tests (cases/, fixtures/, faults/) |
