st_steering non-overlap, logic and current
* ---------------------------------------------------------------------------
* steering.sp  Switch-control gating, non-overlap and supply current
* ---------------------------------------------------------------------------

.param half = {0.5 * vdd}

* ---------------------------------------------------------------------------
* Supply and phases
* ---------------------------------------------------------------------------
vsup     vdd       0        {vdd}
vphi1    phi1_s    0        pulse(0 {vdd} 0  2n 2n 4.498u 10u)
vphi1d   phi1d_s   0        pulse(0 {vdd} 0  2n 2n 4.518u 10u)
vphi2    phi2_s    0        pulse(0 {vdd} 5u 2n 2n 4.498u 10u)
vphi2d   phi2d_s   0        pulse(0 {vdd} 5u 2n 2n 4.518u 10u)
rphi1    phi1_s    phi1     1k
rphi1d   phi1d_s   phi1d    1k
rphi2    phi2_s    phi2     1k
rphi2d   phi2d_s   phi2d    1k

* ---------------------------------------------------------------------------
* Bitstream, trim and reset
* ---------------------------------------------------------------------------
* BS moves 9.7 us into a cycle (after STROBE), the trim inputs and INT_RST
* 9.9 us into it (the controller's clock edge before PHI1). Cycles 0 to 8:
*   BS       0 1 1 0 1 0 1 1 0
*   TRIM_EN  0 0 1 1 1 1 1 1 0
*   TRIM_NEG 0 0 1 1 0 0 1 0 0
*   INT_RST  1 0 0 0 0 0 0 0 1
vbs      bs_s      0        pwl(0 0 9.699u 0 9.701u {vdd} 29.699u {vdd} 29.701u 0
+                               39.699u 0 39.701u {vdd} 49.699u {vdd} 49.701u 0
+                               59.699u 0 59.701u {vdd} 79.699u {vdd} 79.701u 0)
vten     ten_s     0        pwl(0 0 19.899u 0 19.901u {vdd} 79.899u {vdd} 79.901u 0)
vtneg    tneg_s    0        pwl(0 0 19.899u 0 19.901u {vdd} 39.899u {vdd} 39.901u 0
+                               59.899u 0 59.901u {vdd} 69.899u {vdd} 69.901u 0)
vrst     rst_s     0        pwl(0 {vdd} 9.899u {vdd} 9.901u 0 79.899u 0 79.901u {vdd})
rbs      bs_s      bs       1k
rten     ten_s     ten      1k
rtneg    tneg_s    tneg     1k
rrst     rst_s     rst_in   1k

* ---------------------------------------------------------------------------
* Steering and its switch gates
* ---------------------------------------------------------------------------
xdut     vdd 0 phi1 phi2 phi1d phi2d bs rst_in ten tneg
+        d_l d_r b_l b_s t_l t_r ug int rst intb  st_steering

* nfet_01v8_lvt switch gates: about 100 fF on the reference switches, 40 fF
* on the trim pair, 60 fF on the phase and reset lines and 10 fF on the INT
* dummies
vsw      sw        0        0.65
xldl     sw d_l sw 0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2
xldr     sw d_r sw 0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2
xlbl     sw b_l sw 0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2
xlbs     sw b_s sw 0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=2
xltl     sw t_l sw 0  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 m=2
xltr     sw t_r sw 0  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.5 m=2
xlug     sw ug  sw 0  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.5 m=2
xlint    sw int sw 0  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.5 m=2
xlrst    sw rst sw 0  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.5 m=2
xlintb   sw intb sw 0 sky130_fd_pr__nfet_01v8_lvt w=1  l=0.5 m=2

* ---------------------------------------------------------------------------
* Reference logic and measuring aids
* ---------------------------------------------------------------------------
bp1d     p1d       0        v = v(phi1d_s) > {half} ? 1 : 0
bp2d     p2d       0        v = v(phi2d_s) > {half} ? 1 : 0
bbs      b         0        v = v(bs_s) > {half} ? 1 : 0
bte      te        0        v = v(ten_s) > {half} ? 1 : 0
btn      tn        0        v = v(tneg_s) > {half} ? 1 : 0
bref_dl  ref_d_l   0        v = {vdd} * (v(p1d) + v(p2d) * v(b))
bref_dr  ref_d_r   0        v = {vdd} * v(p2d) * (1 - v(b))
bref_bl  ref_b_l   0        v = {vdd} * (v(p1d) + v(p2d) * (1 - v(b)))
bref_bs  ref_b_s   0        v = {vdd} * v(p2d) * v(b)
bref_tr  ref_t_r   0        v = {vdd} * v(b) * v(te) * (v(p1d) * v(tn) + v(p2d) * (1 - v(tn)))
bref_tl  ref_t_l   0        v = {vdd} * (v(p1d) * (1 - v(b) * v(te) * v(tn))
+                                      + v(p2d) * (1 - v(b) * v(te) * (1 - v(tn))))
bref_ug  ref_ug    0        v = v(phi1_s)
bref_int ref_int   0        v = v(phi2_s)
bref_intb ref_intb 0       v = {vdd} - v(phi2_s)
bref_rst ref_rst   0        v = v(rst_s)

* upper and lower envelope of each pair
bup_d    up_d      0        v = max(v(d_l), v(d_r))
blo_d    lo_d      0        v = min(v(d_l), v(d_r))
bup_b    up_b      0        v = max(v(b_l), v(b_s))
blo_b    lo_b      0        v = min(v(b_l), v(b_s))
bup_t    up_t      0        v = max(v(t_l), v(t_r))
blo_t    lo_t      0        v = min(v(t_l), v(t_r))

* logic compared only 200 ns or more away from the phase edges
vwin     win       0        pulse(0 1 0.2u 1n 1n 4.1u 5u)

.save v(vdd) v(win) i(vsup)
+     v(d_l) v(d_r) v(b_l) v(b_s) v(t_l) v(t_r) v(ug) v(int) v(rst)
+     v(ref_d_l) v(ref_d_r) v(ref_b_l) v(ref_b_s) v(ref_t_l) v(ref_t_r)
+     v(intb) v(ref_ug) v(ref_int) v(ref_rst) v(ref_intb)
+     v(up_d) v(lo_d) v(up_b) v(lo_b) v(up_t) v(lo_t)

.control
set num_threads=1
tran 10n 90u
let vdd_v = v(vdd)[0]
let th = 0.1 * vdd_v
let vhalf = 0.5 * vdd_v

* outputs against the reference logic
let logic_errors = 0
foreach out d_l d_r b_l b_s t_l t_r ug int rst intb
  let wrong = (abs(v($out) - v(ref_$out)) gt vhalf) * (v(win) gt 0.5)
  let logic_errors = logic_errors + (vecmax(wrong) gt 0)
end
echo logic_errors = $&logic_errors

* non-overlap of each pair at 10% of VDD: the pair's upper envelope is high
* in every phase, so its k-th fall and (k+1)-th rise bound a dead time
let nonoverlap = 1
let overlap_v = 0
foreach pair d b t
  let lower = v(lo_$pair)
  if vecmax(lower) gt overlap_v
    let overlap_v = vecmax(lower)
  end
  let gmin = 1
  let k = 1
  while k lt 18
    let k1 = k + 1
    meas tran t_fall when v(up_$pair)=$&th fall=$&k
    meas tran t_rise when v(up_$pair)=$&th rise=$&k1
    let gap = t_rise - t_fall
    if gap lt gmin
      let gmin = gap
    end
    let k = k + 1
  end
  let gap_ns = gmin * 1e9
  echo nonoverlap_{$pair}_ns = $&gap_ns
  if gmin lt nonoverlap
    let nonoverlap = gmin
  end
end
let nonoverlap_ns = nonoverlap * 1e9
echo nonoverlap_ns = $&nonoverlap_ns
echo overlap_v = $&overlap_v

* bottom-plate order: UG and INT open before the delayed-phase switches
meas tran t_ug when v(ug)=$&vhalf fall=1
meas tran t_dl when v(d_l)=$&vhalf fall=1
meas tran t_int when v(int)=$&vhalf fall=1
meas tran t_dr when v(d_r)=$&vhalf fall=1
let lead_ns = (t_dl - t_ug) * 1e9
if t_dr - t_int lt t_dl - t_ug
  let lead_ns = (t_dr - t_int) * 1e9
end
echo lead_ns = $&lead_ns

* mean supply current over eight cycles
meas tran i_mean avg i(vsup) from=10u to=90u
let supply_ua = -i_mean * 1e6
echo supply_ua = $&supply_ua
.endc

.end
