* integrator_cycles: state gain of idle cycles and the front-end sampling kick
* ---------------------------------------------------------------------------
* integrator_cycles.sp  Idle-cycle state gain, VEL and VER kick
* ---------------------------------------------------------------------------

.include spice/st_bias.spice

* ---------------------------------------------------------------------------
* Supply, bias and front-end
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* ---------------------------------------------------------------------------
* Integrator and comparator load
* ---------------------------------------------------------------------------

xota  VDD 0 SUMP SUMN OUTP OUTN CMC PGATE st_ota
xcmfb VDD 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb
xnet  VEL VER 0 SUMP SUMN OUTP OUTN INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Ccmpp INTP 0 3f
Ccmpn INTN 0 3f

* ---------------------------------------------------------------------------
* Unloaded front-end
* ---------------------------------------------------------------------------

* A second st_bias without the network holds the levels of VEL and VER
* that no switch leakage or sampling charge disturbs. Without mismatch both
* copies are the same circuit. Under mismatch the copy draws a sample of
* its own, and the end-of-phase figures below no longer hold.
xref  VDD 0 PGATER VAR VBR VELR VERR st_bias

* ---------------------------------------------------------------------------
* Cycles: reset, two bs = 0, three idle, four bs = 1, three idle
* ---------------------------------------------------------------------------

* An idle cycle keeps every bottom plate on the source of its PHI1 state,
* so the switches toggle as in a conversion and no input charge moves.
* Controls go through 1 kOhm with 2 ns edges, the trim unit is off.
Vphi1 PHI1_S 0 pulse({vdd} 0 4.5u  2n 2n 5.5u  10u)
Vphi2 PHI2_S 0 pulse(0 {vdd} 5u    2n 2n 4.5u  10u)
Vtl   T_L_S  0 pulse({vdd} 0 4.52u 2n 2n 0.48u 5u)
Vrst  RST_S  0 pwl(0 {vdd} 9.5u {vdd} 9.502u 0)
Vintb INTB_S 0 pulse({vdd} 0 5.001u 2n 2n 4.5u 10u)

Vdl   D_L_S 0 dc {vdd} pwl(0 {vdd} 4.52u {vdd} 4.522u 0 10u 0 10.002u {vdd} 14.52u {vdd}
+ 14.522u 0 20u 0 20.002u {vdd} 24.52u {vdd} 24.522u 0 30u 0 30.002u {vdd} 34.52u {vdd}
+ 34.522u 0 35u 0 35.002u {vdd} 39.52u {vdd} 39.522u 0 40u 0 40.002u {vdd} 44.52u {vdd}
+ 44.522u 0 45u 0 45.002u {vdd} 49.52u {vdd} 49.522u 0 50u 0 50.002u {vdd} 54.52u {vdd}
+ 54.522u 0 55u 0 55.002u {vdd} 59.52u {vdd} 59.522u 0 60u 0 60.002u {vdd} 64.52u {vdd}
+ 64.522u 0 65u 0 65.002u {vdd} 69.52u {vdd} 69.522u 0 70u 0 70.002u {vdd} 74.52u {vdd}
+ 74.522u 0 75u 0 75.002u {vdd} 79.52u {vdd} 79.522u 0 80u 0 80.002u {vdd} 84.52u {vdd}
+ 84.522u 0 85u 0 85.002u {vdd} 89.52u {vdd} 89.522u 0 90u 0 90.002u {vdd} 94.52u {vdd}
+ 94.522u 0 95u 0 95.002u {vdd} 99.52u {vdd} 99.522u 0 100u 0 100.002u {vdd}
+ 104.52u {vdd} 104.522u 0 105u 0 105.002u {vdd} 109.52u {vdd} 109.522u 0 110u 0
+ 110.002u {vdd} 114.52u {vdd} 114.522u 0 115u 0 115.002u {vdd} 119.52u {vdd} 119.522u 0
+ 120u 0 120.002u {vdd} 124.52u {vdd} 124.522u 0 125u 0 125.002u {vdd} 129.52u {vdd}
+ 129.522u 0)
Vdr   D_R_S 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 9.52u {vdd} 9.522u 0 15u 0 15.002u {vdd}
+ 19.52u {vdd} 19.522u 0 25u 0 25.002u {vdd} 29.52u {vdd} 29.522u 0)
Vbl   B_L_S 0 dc {vdd} pwl(0 {vdd} 4.52u {vdd} 4.522u 0 5u 0 5.002u {vdd} 9.52u {vdd}
+ 9.522u 0 10u 0 10.002u {vdd} 14.52u {vdd} 14.522u 0 15u 0 15.002u {vdd} 19.52u {vdd}
+ 19.522u 0 20u 0 20.002u {vdd} 24.52u {vdd} 24.522u 0 25u 0 25.002u {vdd} 29.52u {vdd}
+ 29.522u 0 30u 0 30.002u {vdd} 34.52u {vdd} 34.522u 0 35u 0 35.002u {vdd} 39.52u {vdd}
+ 39.522u 0 40u 0 40.002u {vdd} 44.52u {vdd} 44.522u 0 45u 0 45.002u {vdd} 49.52u {vdd}
+ 49.522u 0 50u 0 50.002u {vdd} 54.52u {vdd} 54.522u 0 55u 0 55.002u {vdd} 59.52u {vdd}
+ 59.522u 0 60u 0 60.002u {vdd} 64.52u {vdd} 64.522u 0 70u 0 70.002u {vdd} 74.52u {vdd}
+ 74.522u 0 80u 0 80.002u {vdd} 84.52u {vdd} 84.522u 0 90u 0 90.002u {vdd} 94.52u {vdd}
+ 94.522u 0 100u 0 100.002u {vdd} 104.52u {vdd} 104.522u 0 105u 0 105.002u {vdd}
+ 109.52u {vdd} 109.522u 0 110u 0 110.002u {vdd} 114.52u {vdd} 114.522u 0 115u 0
+ 115.002u {vdd} 119.52u {vdd} 119.522u 0 120u 0 120.002u {vdd} 124.52u {vdd}
+ 124.522u 0 125u 0 125.002u {vdd} 129.52u {vdd} 129.522u 0)
Vbs   B_S_S 0 dc 0 pwl(0 0 65u 0 65.002u {vdd} 69.52u {vdd} 69.522u 0 75u 0 75.002u {vdd}
+ 79.52u {vdd} 79.522u 0 85u 0 85.002u {vdd} 89.52u {vdd} 89.522u 0 95u 0 95.002u {vdd}
+ 99.52u {vdd} 99.522u 0)

Rphi1 PHI1_S PHI1 1k
Rphi2 PHI2_S PHI2 1k
Rug   PHI1_S UG   1k
Rint  PHI2_S INT  1k
Rintb INTB_S INTB 1k
Rtl   T_L_S  T_L  1k
Rrst  RST_S  RST  1k
Rdl   D_L_S  D_L  1k
Rdr   D_R_S  D_R  1k
Rbl   B_L_S  B_L  1k
Rbs   B_S_S  B_S  1k
Rtr   T_R    0    1k

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

* A 20 ns step limit takes a quarter of the time of a 5 ns one. In a check
* at tt a 5 ns run moved the state gain by 6 ppm and brought errors 4 us
* into PHI2 of a few uV under 1 uV, which is the resolution of those
* figures. At ss the two agreed within 1 uV.
.control
set num_threads=1
save v(INTP) v(INTN) v(VEL) v(VER) v(VELR) v(VERR)
tran 5n 130u 0 20n
let state = v(INTP) - v(INTN)
wrdata cycles.txt state v(VEL) v(VER)

* VEL and VER at the end of each phase of the last idle cycle, where the
* held state is near zero, less the unloaded front-end
meas tran vel_phi1 find v(VEL) at=124.49u
meas tran velr_phi1 find v(VELR) at=124.49u
meas tran ver_phi1 find v(VER) at=124.49u
meas tran verr_phi1 find v(VERR) at=124.49u
meas tran vel_phi2 find v(VEL) at=129.49u
meas tran velr_phi2 find v(VELR) at=129.49u
meas tran ver_phi2 find v(VER) at=129.49u
meas tran verr_phi2 find v(VERR) at=129.49u
let vel_end_phi1_uv = (vel_phi1 - velr_phi1) * 1e6
let vel_end_phi2_uv = (vel_phi2 - velr_phi2) * 1e6
let ver_end_phi1_uv = (ver_phi1 - verr_phi1) * 1e6
let ver_end_phi2_uv = (ver_phi2 - verr_phi2) * 1e6
echo "vel_end_phi1_uv = $&vel_end_phi1_uv"
echo "vel_end_phi2_uv = $&vel_end_phi2_uv"
echo "ver_end_phi1_uv = $&ver_end_phi1_uv"
echo "ver_end_phi2_uv = $&ver_end_phi2_uv"
.endc
.end
