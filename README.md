<!-- ---------------------------------------------------------------------------
     README.md  spread-tamer temperature sensor IP
     --------------------------------------------------------------------------- -->

# spread-tamer

spread-tamer is a die-temperature sensor IP for power-management chips on SKY130. Substrate PNPs (pnp_05v5_W3p40L3p40) produce a CTAT V_BE and a PTAT ΔV_BE, and a first-order incremental switched-capacitor ΔΣ modulator balances 16·ΔV_BE against V_BE. The count of ones after N cycles gives μ = N1/N, and the reading is T = A·μ + B.

The emitter bias is β-compensated PTAT. The bias op-amp forces the ΔV_BE of Q1 and Q2, biased 1:5, across R1, and R2 = R1/p_eff in Q2's base makes the emitter current follow (1+β)/β. The core pair QL and QR then carries PTAT collector currents whatever the current gain of the substrate PNPs is. R3 bleeds a CTAT current from Q2 to cancel the temperature coefficient of res_high_po.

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
| st_startup | Pulls PGATE down until a unit-current copy exceeds about 0.18 µA |
| st_bias_amp | Two-stage Miller op-amp, pfet_01v8_lvt input pair with its well on its source |
| st_frontend | 12 PMOS unit stacks (1+5 bias, 1+5 core), 4 PNP units each for Q1 Q2 QL QR, R1 R2 R3, drawn and extracted |
| st_sc_network | Per half 16 ΔV_BE, 1 V_BE and 1 trim unit of 250 fF, C_INT, NMOS switches, dummy switches on the C_INT plates, two units on each of VEL and VER as reservoirs |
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

Every figure below comes from the schematic netlists, with junction areas and estimated wire loads, through `signoff`. The model's count in the conversion rows comes from the charge-balance model fed with the front-end voltages of a block simulation at the same corner.

The figures of the locked rows are listed in the following table, from `signoff run signoff/spread_tamer.toml` as CI runs it (`make check`). The model rows and the controller rows have no bench yet and stand in `signoff/pending`.

| Row | Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| vbe_ptat | V_BE error, −40 to 125 °C | ±1 mV | −0.66 to +0.03 mV | −0.74 to +0.04 mV | −0.65 to +0.02 mV | schematic (front-end not drawn yet) |
| bias_margin | bias loop phase margin | ≥ 55° | 73.7° | 95.0° | 65.5° | schematic |
| bias_startup | settling from ramp / from 50 nA | ≤ 200 µs | 49.5 / 55.0 µs | 58.4 / 110.5 µs | 15.7 / 24.2 µs | schematic |
| bias_offset | σ of 20 samples at ss, −40 / 125 °C | ≤ 1.0 mV | | 0.52 / 0.48 mV | | schematic |
| ota_gain | OTA DC gain | ≥ 66 dB | 73.8 dB | 72.6 dB | 73.6 dB | schematic |
| integrator_margin | PHI1 / PHI2 | ≥ 55° | 111.5° / 99.0° | 112.0° / 100.6° | 110.7° / 97.8° | schematic |
| cmfb_margin | PHI1 / PHI2 | ≥ 55° | 111.9° / 82.8° | 116.7° / 85.4° | 110.6° / 81.1° | schematic |
| conversion_typical, conversion | 256-cycle count less the model's | ±2 counts | 0 (133 / 133) | +1 (106 / 105) | 0 (174 / 174) | schematic and model |
| supply_current | mean supply current while converting | ≤ 24 µA | 14.1 µA | | | schematic |
| trim_step_plus | bs = 1 step change, TRIM_NEG low | +0.8 to +1.2 C_S·ΔV_BE | +0.97 | +0.96 | +0.97 | schematic |
| trim_step_minus | bs = 1 step change, TRIM_NEG high | −1.2 to −0.8 C_S·ΔV_BE | −1.01 | −1.01 | −1.01 | schematic |
| accuracy | model error after the 30 °C trim | ±2.0 °C | | | | pending: error model not built |
| logic_bench, logic_checks, flow_* | controller | | | | | pending: controller not built |

The conversion bench also prints the reading T = A·μ + B with the first estimates A = 608 °C and B = −288 °C, which gave 27.9 °C at tt (27 °C), −36.3 °C at ss (−40 °C) and 125.3 °C at ff (125 °C), and the analysis time of the 257-cycle transient on one thread, as ngspice reports it. That time varies with the machine's load and lay between 347 and 418 s per corner in the CI runs of this revision, against ten minutes. The trim rows belong to the project's own configuration. Figures outside the locked rows, from the same benches, are the integrator settling at 4 µs into PHI2 (1.8 ppm at tt, 108 ppm at ss, under 1 ppm at ff, from ota_loop) and the crossings of the loop-break sweep (`make loop-break`), which show exactly one crossing above the start-up's release level at every corner. The offset left by correlated double sampling (`make cds-offset`, 10 samples at tt) stayed between 0.2 and 9.1 µV referred to the input, with an OTA offset σ of 2.9 mV.

## 3. Use

A fresh machine of the chip kind has the kit, xschem, ngspice, Magic, netgen, KLayout and signoff. The whole sensor converts, and prints its count and reading, with

    make convert                                 # tt, 1.80 V, 27 °C
    make convert CORNER=ss TEMP=125 VDD=1.6      # any corner, temperature and supply

which shows the transient's progress while it runs, for about a quarter of an hour. The tests, the netlists, the front-end layout and the whole sign-off run with

    make check

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending`, which lists every limit not yet met and every part of the specification not yet built.

The runs that are too long for CI are make targets, and each writes its record into `doc/records/`, failures too. They are listed in the following table.

| Target | Run |
|---|---|
| make crossings | Each block's shortest bench and one conversion at the crossed corners (benches/crossings.toml) |
| make tolerance | The conversion at tt at reltol 1e-3 and 1e-4 (benches/tolerance.toml) |
| make loop-break | V_A − V_B against the unit current at tt, ss and ff |
| make cds-offset | Zero-input integration on ten mismatch samples at tt |
| make comparator | Comparator, kickback and steering benches at tt, ss and ff |
| make layout-plot | The layout picture doc/st_frontend_layout.png, from layout/plot_layout.py |

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols |
| spice/ | Parents st_bias, st_modulator, st_sensor |
| layout/ | Magic script of the front-end and its plot script |
| benches/ | ngspice benches, the conversion command and the configurations of the recorded runs |
| model/ | Charge-balance model of the modulator |
| measure/ | Bitstream, trim-step, settling and state-gain measurements |
| signoff/ | Sign-off configurations, locked limits, pending list |
| doc/ | Design review, design notes, recorded runs, layout picture |
| tests/ | Unit tests (cases/, fixtures/, faults/) |
