* cds_offset: zero-input integration, OTA offset left by CDS
* ---------------------------------------------------------------------------
* cds_offset.sp  Integrator drift with VEL = VER, through the switches
* ---------------------------------------------------------------------------

.include spice/st_bias.spice

* ---------------------------------------------------------------------------
* Supply, bias and front-end
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* ---------------------------------------------------------------------------
* Integrator with both input ports on VEL
* ---------------------------------------------------------------------------

* Every bs = 0 cycle moves the dV_BE group between VEL and VEL, so the
* switches act as in a conversion and only offset and injection remain.
xota  VDD 0 SUMP SUMN OUTP OUTN CMC PGATE st_ota
xcmfb VDD 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb
xnet  VEL VEL 0 SUMP SUMN OUTP OUTN INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Ccmpp INTP 0 3f
Ccmpn INTN 0 3f

* ---------------------------------------------------------------------------
* Phases for bs = 0 cycles, through 1 kOhm with 2 ns edges
* ---------------------------------------------------------------------------

Vphi1 PHI1_S 0 pulse({vdd} 0 4.5u  2n 2n 5.5u  10u)
Vphi2 PHI2_S 0 pulse(0 {vdd} 5u    2n 2n 4.5u  10u)
Vdl   D_L_S  0 pulse({vdd} 0 4.52u 2n 2n 5.48u 10u)
Vdr   D_R_S  0 pulse(0 {vdd} 5u    2n 2n 4.52u 10u)
Vbl   B_L_S  0 pulse({vdd} 0 4.52u 2n 2n 0.48u 5u)
Vtl   T_L_S  0 pulse({vdd} 0 4.52u 2n 2n 0.48u 5u)
Vrst  RST_S  0 pwl(0 {vdd} 9.5u {vdd} 9.502u 0)
Vintb INTB_S 0 pulse({vdd} 0 5.001u 2n 2n 4.5u 10u)
Rphi1 PHI1_S PHI1 1k
Rphi2 PHI2_S PHI2 1k
Rug   PHI1_S UG   1k
Rint  PHI2_S INT  1k
Rintb INTB_S INTB 1k
Rdl   D_L_S  D_L  1k
Rdr   D_R_S  D_R  1k
Rbl   B_L_S  B_L  1k
Rtl   T_L_S  T_L  1k
Rrst  RST_S  RST  1k
Rbs   B_S    0    1k
Rtr   T_R    0    1k

.control
set num_threads=1
save v(INTP) v(INTN) v(SUMP) v(SUMN)
tran 5n 110u

* state at the end of each PHI2, cycles 2 to 10
let state = v(INTP) - v(INTN)
let summing = v(SUMP) - v(SUMN)
meas tran state_first find state at=29.4u
meas tran state_last find state at=109.4u
meas tran offset_first find summing at=24.4u
meas tran offset_last find summing at=104.4u

* a bs = 0 cycle moves the state by 4 dV_BE, so the drift over 4 is the
* input-referred residue
let drift = (state_last - state_first) / 8
let residual = drift / 4 * 1e6
let offset = (offset_first + offset_last) / 2 * 1e3
echo "ota_offset_mv = $&offset"
echo "cds_residual_uv = $&residual"
.endc
.end
