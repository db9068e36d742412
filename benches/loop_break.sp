st_bias DC loop break, VA - VB against the unit current
* ---------------------------------------------------------------------------
* loop_break.sp  Loop crossings and start-up release level
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Front-end and start-up on a forced PGATE
* ---------------------------------------------------------------------------
* The front-end has its own supply branch: its twelve unit stacks carry the
* whole of that current, so a twelfth of it is the unit current. The
* start-up has a branch of its own too.
vsup    vdd    0      {vdd}
vfe     vdd    vddfe  0
vforce  pgate  0      0.5
xfe     vddfe  0      pgate  va  vb  vel  ver   st_frontend
vpull   pgate  pgates 0
vst     vdd    vddst  0
xstart  vddst  0      pgates                    st_startup

xcsl    vel    0      sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 MF=1
xcsr    ver    0      sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 MF=1

* ---------------------------------------------------------------------------
* Sweep from no current to well above the operating point
* ---------------------------------------------------------------------------
* PGATE falls from 1.98 V to 0 in 2 mV steps. benches/post.py reads the unit
* current, VA - VB and the start-up's pull on PGATE, and prints every sign
* change of VA - VB between 20 nA and 1.5 uA and the release level, the
* unit current above which the start-up pulls less than 1 nA.
.control
set num_threads=1
save vfe#branch vpull#branch vst#branch va vb
dc vforce 1.98 0 -2m
let iunit = vfe#branch/12
let difference = v(va) - v(vb)
let pull = vpull#branch
wrdata break.txt iunit difference pull

* The start-up's own supply current and its pull at the operating point,
* the crossing at the highest unit current
let supply = vst#branch
meas dc supply_op find supply when difference=0 cross=last
meas dc pull_op find pull when difference=0 cross=last
let startup_supply_na = supply_op * 1e9
let startup_pull_pa = pull_op * 1e12
echo "startup_supply_na = $&startup_supply_na"
echo "startup_pull_pa = $&startup_pull_pa"
.endc
.end
