* ota_loop: integrator loop phase margins in the PHI1 and PHI2 networks
* ---------------------------------------------------------------------------
* ota_loop.sp  Differential and CMFB loop margins, both phases
* ---------------------------------------------------------------------------

.include spice/st_bias.spice

* ---------------------------------------------------------------------------
* Supply, bias and front-end
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* ---------------------------------------------------------------------------
* OTA, CMFB and network
* ---------------------------------------------------------------------------

xota  VDD 0 SUMP SUMN OPA ONA CMC PGATE st_ota
xcmfb VDD 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb
xnet  VEL VER 0 SUMP SUMN OUTP OUTN INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Ccmpp INTP 0 3f
Ccmpn INTN 0 3f

* Controls: the DC values hold the PHI1 state for the AC runs, and the
* waveforms drive a reset cycle, a bs = 0 cycle and a bs = 1 cycle for
* the settling run, through 1 kOhm with 2 ns edges.

Vphi1 PHI1_S 0 dc {vdd} pwl(0 {vdd} 4.5u {vdd} 4.502u 0 10u 0 10.002u {vdd} 14.5u {vdd} 14.502u 0 20u 0 20.002u {vdd} 24.5u {vdd} 24.502u 0)
Rphi1 PHI1_S PHI1 1k
Vphi2 PHI2_S 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 9.5u {vdd} 9.502u 0 15u 0 15.002u {vdd} 19.5u {vdd} 19.502u 0 25u 0 25.002u {vdd} 29.5u {vdd} 29.502u 0)
Rphi2 PHI2_S PHI2 1k
Vdl   D_L_S 0 dc {vdd} pwl(0 {vdd} 4.52u {vdd} 4.522u 0 10u 0 10.002u {vdd} 14.52u {vdd} 14.522u 0 20u 0 20.002u {vdd} 24.52u {vdd} 24.522u 0 25u 0 25.002u {vdd} 29.52u {vdd} 29.522u 0)
Rdl   D_L_S D_L 1k
Vdr   D_R_S 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 9.52u {vdd} 9.522u 0 15u 0 15.002u {vdd} 19.52u {vdd} 19.522u 0)
Rdr   D_R_S D_R 1k
Vbl   B_L_S 0 dc {vdd} pwl(0 {vdd} 4.52u {vdd} 4.522u 0 5u 0 5.002u {vdd} 9.52u {vdd} 9.522u 0 10u 0 10.002u {vdd} 14.52u {vdd} 14.522u 0 15u 0 15.002u {vdd} 19.52u {vdd} 19.522u 0 20u 0 20.002u {vdd} 24.52u {vdd} 24.522u 0)
Rbl   B_L_S B_L 1k
Vbs   B_S_S 0 dc 0 pwl(0 0 25u 0 25.002u {vdd} 29.52u {vdd} 29.522u 0)
Rbs   B_S_S B_S 1k
Vtl   T_L_S 0 dc {vdd} pwl(0 {vdd} 4.52u {vdd} 4.522u 0 5u 0 5.002u {vdd} 9.52u {vdd} 9.522u 0 10u 0 10.002u {vdd} 14.52u {vdd} 14.522u 0 15u 0 15.002u {vdd} 19.52u {vdd} 19.522u 0 20u 0 20.002u {vdd} 24.52u {vdd} 24.522u 0 25u 0 25.002u {vdd} 29.52u {vdd} 29.522u 0)
Rtl   T_L_S T_L 1k
Vtr   T_R_S 0 dc 0 pwl(0 0)
Rtr   T_R_S T_R 1k
Vug   UG_S 0 dc {vdd} pwl(0 {vdd} 4.5u {vdd} 4.502u 0 10u 0 10.002u {vdd} 14.5u {vdd} 14.502u 0 20u 0 20.002u {vdd} 24.5u {vdd} 24.502u 0)
Rug   UG_S UG 1k
Vint  INT_S 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 9.5u {vdd} 9.502u 0 15u 0 15.002u {vdd} 19.5u {vdd} 19.502u 0 25u 0 25.002u {vdd} 29.5u {vdd} 29.502u 0)
Rint  INT_S INT 1k
Vintb INTB_S 0 dc {vdd} pwl(0 {vdd} 5.001u {vdd} 5.003u 0 9.503u 0 9.505u {vdd} 15.001u {vdd} 15.003u 0 19.503u 0 19.505u {vdd} 25.001u {vdd} 25.003u 0 29.503u 0 29.505u {vdd})
Rintb INTB_S INTB 1k
Vrst  RST_S 0 dc 0 pwl(0 {vdd} 9.5u {vdd} 9.502u 0)
Rrst  RST_S RST 1k

* ---------------------------------------------------------------------------
* Loop-gain probes at the OTA outputs (Tian, differential and common mode)
* ---------------------------------------------------------------------------

* V(OUTx) - V(OxA) is the injected voltage; the current goes into OUTx
Vzp   OUTP OPA dc 0 ac 0
Vzn   OUTN ONA dc 0 ac 0
Izp   0 OUTP dc 0 ac 0
Izn   0 OUTN dc 0 ac 0

* ---------------------------------------------------------------------------
* DC operating point of the switched-capacitor state
* ---------------------------------------------------------------------------

* In PHI2 the summing nodes hold charge only. 1 GOhm from each C_INT plate
* to its summing node sets the DC point that PHI1 leaves (C_INT empty,
* output at the input); its pole lies near 80 Hz, far below the crossings.
Rdcp  INTN SUMP 1g
Rdcn  INTP SUMN 1g

* CMC is tied to the voltage at which the CMFB charge settles,
* CMC = out_cm - (VCM - VB), found by the search below. 10 MOhm is about
* the CMFB's own average resistance (5 us over 0.8 pF), so it adds a pole
* near 16 kHz, and it takes the pA to nA of the start-up clamp; the search
* reads v(CMC) for that reason.
Vcmc  CMCSET 0 0.5
Rcmc  CMCSET CMC 10meg

.control
set num_threads=1
save v(SUMP) v(SUMN) v(OUTP) v(OUTN) v(CMC) v(OPA) v(ONA) i(Vzp) i(Vzn) v(xcmfb.VCM) v(xcmfb.VB) v(VDD) v(INTP) v(INTN)

* working values live in the constant plot, ahead of every analysis
let supply = 0
let low = 0
let high = 0
let middle = 0
let residue = 0

op
let supply = v(VDD)

foreach phase 1 2
  if $phase = 2
    alter Vphi1 dc = 0
    alter Vphi2 dc = $&supply
    alter Vdl dc = 0
    alter Vdr dc = $&supply
    alter Vug dc = 0
    alter Vint dc = $&supply
    alter Vintb dc = 0
  end

  * CMFB settling point
  let low = 0.4
  let high = 0.7
  repeat 18
    let middle = (low + high) / 2
    alter Vcmc dc = middle
    op
    let residue = (v(OUTP) + v(OUTN)) / 2 - v(xcmfb.VCM) + v(xcmfb.VB) - v(CMC)
    if residue > 0
      let low = middle
    else
      let high = middle
    end
  end

  * differential mode: voltage injection, then current injection
  alter @Vzp[acmag] = 0.5
  alter @Vzn[acmag] = 0.5
  alter @Vzn[acphase] = 180
  ac dec 40 10 1g
  let va = v(OPA) - v(ONA)
  let vb = v(OUTP) - v(OUTN)
  set voltage_plot = $curplot
  alter @Vzp[acmag] = 0
  alter @Vzn[acmag] = 0
  alter @Izp[acmag] = 0.5
  alter @Izn[acmag] = 0.5
  alter @Izn[acphase] = 180
  ac dec 40 10 1g
  let ia = i(Vzp) - i(Vzn)
  let ib = 1 - ia
  let tv = -{$voltage_plot}.va / {$voltage_plot}.vb
  let ti = ia / ib
  wrdata dm$phase tv ti
  alter @Izp[acmag] = 0
  alter @Izn[acmag] = 0
  alter @Vzn[acphase] = 0
  alter @Izn[acphase] = 0

  * common mode: voltage injection, then current injection
  alter @Vzp[acmag] = 0.5
  alter @Vzn[acmag] = 0.5
  ac dec 40 10 1g
  let va = v(OPA) + v(ONA)
  let vb = v(OUTP) + v(OUTN)
  set voltage_plot = $curplot
  alter @Vzp[acmag] = 0
  alter @Vzn[acmag] = 0
  alter @Izp[acmag] = 0.5
  alter @Izn[acmag] = 0.5
  ac dec 40 10 1g
  let ia = i(Vzp) + i(Vzn)
  let ib = 1 - ia
  let tv = -{$voltage_plot}.va / {$voltage_plot}.vb
  let ti = ia / ib
  wrdata cm$phase tv ti
  alter @Izp[acmag] = 0
  alter @Izn[acmag] = 0

  echo "phi$phase cmc_v = $&middle"
end

* Settling in the integration phase, bs = 0 then bs = 1, from a reset cycle
* with the DC aids removed. The state error at 4 us also holds the
* front-end's own recovery, so the summing-node residue is printed beside
* it as the OTA's part.
alter Rdcp = 1e15
alter Rdcn = 1e15
alter Rcmc = 1e15
tran 5n 30u
let integrator = v(INTP) - v(INTN)
let summing = v(SUMP) - v(SUMN)
meas tran start_zero find integrator at=14.4u
meas tran four_zero find integrator at=19u
meas tran end_zero find integrator at=19.49u
meas tran start_one find integrator at=24.4u
meas tran four_one find integrator at=29u
meas tran end_one find integrator at=29.49u
meas tran sum_four_zero find summing at=19u
meas tran sum_end_zero find summing at=19.49u
meas tran sum_four_one find summing at=29u
meas tran sum_end_one find summing at=29.49u
let step_zero = end_zero - start_zero
let step_one = end_one - start_one
let error_zero = abs(four_zero - end_zero) / abs(step_zero) * 1e6
let error_one = abs(four_one - end_one) / abs(step_one) * 1e6
echo "step_bs0_v = $&step_zero"
echo "step_bs1_v = $&step_one"
echo "settle_error_ppm = $&error_zero"
echo "settle_error_ppm = $&error_one"
let residue_zero = abs(sum_four_zero - sum_end_zero) * 1e6
let residue_one = abs(sum_four_one - sum_end_one) * 1e6
echo "summing_residue_uv = $&residue_zero"
echo "summing_residue_uv = $&residue_one"
.endc
.end
