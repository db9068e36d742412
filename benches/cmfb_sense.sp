* cmfb_sense: switched-capacitor CMFB, CMC against output common and differential steps
* ---------------------------------------------------------------------------
* cmfb_sense.sp  CMFB sense gain and differential rejection
* ---------------------------------------------------------------------------

Vdd VDD 0 {vdd}
xcmfb VDD 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb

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
* Load: the OTA's two sinks, W 8 L 4 in two fingers, gates on CMC
* ---------------------------------------------------------------------------

xsink1 0 CMC 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xsink2 0 CMC 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625

* ---------------------------------------------------------------------------
* Outputs and phases, through 1 kOhm
* ---------------------------------------------------------------------------

* Ten cycles at 0.62 V, ten after a +50 mV common-mode step at 100 us,
* ten after a +100 mV differential step at 200 us.
Voutp OUTP_S 0 pwl(0 0.62 100u 0.62 100.01u 0.67 200u 0.67 200.01u 0.72)
Voutn OUTN_S 0 pwl(0 0.62 100u 0.62 100.01u 0.67 200u 0.67 200.01u 0.62)
Rp OUTP_S OUTP 1k
Rn OUTN_S OUTN 1k

Vphi1 PHI1_S 0 pulse({vdd} 0 4.5u 2n 2n 5.5u 10u)
Vphi2 PHI2_S 0 pulse(0 {vdd} 5u   2n 2n 4.5u 10u)
Rphi1 PHI1_S PHI1 1k
Rphi2 PHI2_S PHI2 1k

.control
set num_threads=1
save v(CMC) v(xcmfb.VCM) v(xcmfb.VB)
tran 5n 300u

* CMC at the end of PHI2, one cycle apart, before each step
meas tran cmc_base     find v(CMC) at=99.45u
meas tran cmc_cm_prior find v(CMC) at=189.45u
meas tran cmc_cm       find v(CMC) at=199.45u
meas tran cmc_dm       find v(CMC) at=299.45u
meas tran vcm_base     find v(xcmfb.VCM) at=99.45u
meas tran vb_base      find v(xcmfb.VB) at=99.45u
meas tran vcm_v        find v(xcmfb.VCM) at=199.45u
meas tran vb_v         find v(xcmfb.VB) at=199.45u

let cm_gain = (cmc_cm - cmc_base) / 0.05
let dm_to_cm = (cmc_dm - cmc_cm) / 0.1
let settle_uv = (cmc_cm - cmc_cm_prior) * 1e6
let shift_v = vcm_v - vb_v
let shift_change_mv = (shift_v - vcm_base + vb_base) * 1000
echo "cm_gain = $&cm_gain"
echo "dm_to_cm = $&dm_to_cm"
echo "settle_uv = $&settle_uv"
echo "shift_v = $&shift_v"
echo "shift_change_mv = $&shift_change_mv"
.endc
.end
