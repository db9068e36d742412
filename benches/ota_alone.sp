* ota_alone: integrator OTA differential DC gain, common mode held by kit devices
* ---------------------------------------------------------------------------
* ota_alone.sp  OTA gain and input offset with a transistor CM loop
* ---------------------------------------------------------------------------

.param out_cm = 0.62

Vdd  VDD  0 {vdd}
Vddo VDDO 0 {vdd}
xota VDDO 0 INP INN OUTP OUTN CMC PGATE st_ota

* ---------------------------------------------------------------------------
* PGATE from a diode-connected replica unit at 0.5 uA, through 100 kOhm
* ---------------------------------------------------------------------------

Iref PREF 0 0.5u
xref1 REF1 PREF VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref2 REF2 PREF REF1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref3 REF3 PREF REF2 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref4 PREF PREF REF3 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Rg PREF PGATE 100k

* ---------------------------------------------------------------------------
* Common-mode loop
* ---------------------------------------------------------------------------

* A difference amplifier of kit transistors compares the outputs, on two
* parallel pfet gates, with OUT_CM on two more, and drives CMC from its
* mirror. The outputs see gates only, because any resistive sense would
* load the 100 MOhm outputs and read a lower gain.
xtail CS PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsp   MIR OUTP CS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsn   MIR OUTN CS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrp   CMC REF  CS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrn   CMC REF  CS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmd   MIR MIR 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmo   CMC MIR 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vref  REF 0 {out_cm}

* ---------------------------------------------------------------------------
* Input drive
* ---------------------------------------------------------------------------

Vicm  ICM 0 0.65
Vid   ID  0 dc 0 ac 1
Einp  INP ICM ID 0  0.5
Einn  INN ICM ID 0 -0.5

.nodeset v(OUTP)=0.62 v(OUTN)=0.62 v(CMC)=0.5

.control
set num_threads=1

* Input offset first: the differential input at which the outputs
* balance. Every figure below is read there, because with mismatch a zero
* input drives the outputs into the rails.
dc Vid -0.02 0.02 0.0001
let out_diff = v(OUTP) - v(OUTN)
meas dc coarse_v when out_diff=0
let fine_low = coarse_v - 0.0005
let fine_high = coarse_v + 0.0005
dc Vid $&fine_low $&fine_high 0.000005
let out_diff = v(OUTP) - v(OUTN)
meas dc offset_v when out_diff=0
let input_offset_mv = offset_v * 1000
echo "input_offset_mv = $&input_offset_mv"

alter Vid dc = offset_v
op
let out_cm_v = (v(OUTP) + v(OUTN)) / 2
let out_diff_v = v(OUTP) - v(OUTN)
let cmc_v = v(CMC)
let ota_supply_ua = -i(Vddo) * 1e6
echo "out_cm_v = $&out_cm_v"
echo "out_diff_v = $&out_diff_v"
echo "cmc_v = $&cmc_v"
echo "ota_supply_ua = $&ota_supply_ua"

* small-signal gain at the balance point, 1 mHz
ac lin 1 1m 1m
let dc_gain_db = db(mag(v(OUTP) - v(OUTN)))
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
