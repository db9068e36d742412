* frontend_core: core pair Delta V_BE of the front-end alone
* ---------------------------------------------------------------------------
* frontend_core.sp  Core Delta V_BE at a replica-set unit current
* ---------------------------------------------------------------------------

Vdd VDD 0 {vdd}
xfe VDD 0 PGATE VA VB VEL VER st_frontend

* PGATE from a diode-connected replica unit at 0.5 uA, through 100 kOhm
Iref PREF 0 0.5u
xref1 REF1 PREF VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref2 REF2 PREF REF1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref3 REF3 PREF REF2 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref4 PREF PREF REF3 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Rg PREF PGATE 100k

* thermal voltage at the run's temperature
Bvt VT 0 V = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let dvbe_mv = 1000 * (v(VER) - v(VEL))
let ideal_mv = 1000 * v(VT) * ln(5)
let dvbe_error_mv = dvbe_mv - ideal_mv
let dvbe_error_pct = 100 * (dvbe_mv / ideal_mv - 1)
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "dvbe_error_mv = $&dvbe_error_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc
.end
