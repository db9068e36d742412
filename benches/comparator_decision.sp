* comparator_decision: st_comparator decisions at +-1 mV, clear and hold, and offset
* ---------------------------------------------------------------------------
* comparator_decision.sp  Comparator decisions, clear, hold and offset
* ---------------------------------------------------------------------------

.param input_cm = 0.65

* ---------------------------------------------------------------------------
* Supply and clocks
* ---------------------------------------------------------------------------
vsup     vdd       0     {vdd}
vstrobe  strobe_s  0     pulse(0 {vdd} 9.599u 2n 2n 198n 10u)
rstrobe  strobe_s  strobe 1k
vclr     clr_s     0     pwl(0 {vdd} 9.899u {vdd} 9.901u 0
+                            41.999u 0 42.001u {vdd} 42.999u {vdd} 43.001u 0)
rclr     clr_s     clr   1k

* ---------------------------------------------------------------------------
* Differential input about the common mode
* ---------------------------------------------------------------------------
* Strobes rise at 9.6 us and every 10 us after. The input steps between
* +1 and -1 mV half-way between strobes, so a decision that does not hold
* follows it. CLR is high over the first strobe and again from 42 to 43 us.
* From 100 us a -16 to +16 mV ramp over 160 decisions gives the offset.
vdiff    vd        0     pwl(0 1m 24.999u 1m 25.001u -1m 34.999u -1m 35.001u 1m
+                            54.999u 1m 55.001u -1m 94.999u -1m 95.001u -16m
+                            100u -16m 1700u 16m)
vcm      cm        0     {input_cm}
ep       inp_s     cm    vd 0  0.5
en       inn_s     cm    vd 0 -0.5
rinp     inp_s     inp   1k
rinn     inn_s     inn   1k
cinp     inp       0     2p
cinn     inn       0     2p

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------
xdut     vdd 0 inp inn strobe clr q qb  st_comparator
cq       q         0     10f
cqb      qb        0     10f

.save v(vdd) v(q) v(qb) v(strobe)

.control
set num_threads=1
tran 50n 1700u
let vhalf = v(vdd)[0] / 2
let vlow  = v(vdd)[0] / 10
let vhigh = v(vdd)[0] * 0.9

* Q at each check, 1 for high and 0 for low, with QB its complement:
* a strobe under CLR, the cleared hold, decisions 100 ns into the strobe,
* holds after the input has turned, the clear at 42 us and its hold
compose times    values 9.7e-6 15e-6 19.7e-6 25.5e-6 29.7e-6 35.5e-6 39.7e-6 43.5e-6 49.5e-6 49.7e-6 55.5e-6 59.7e-6 65.5e-6
compose expected values 0 0 1 1 0 0 1 0 0 1 1 0 0
let errors = 0
let k = 0
while k lt 13
  let t = times[k]
  meas tran q_k find v(q) at=$&t
  meas tran qb_k find v(qb) at=$&t
  if expected[k] eq 1
    let errors = errors + (q_k lt vhigh) + (qb_k gt vlow)
  else
    let errors = errors + (q_k gt vlow) + (qb_k lt vhigh)
  end
  let k = k + 1
end
echo decision_errors = $&errors

* offset from the first high decision of the ramp
meas tran t_flip when v(q)=$&vhalf rise=1 from=100u
let k = floor((t_flip - 100u - 9.6u) / 10u)
let t_dec = 100u + 9.6u + k * 10u
let v_dec = -16m + (t_dec - 100u) * 20
* midway between the last low and the first high decision
let offset_mv = (v_dec - 0.1m) * 1e3
echo offset_mv = $&offset_mv
.endc

.end
