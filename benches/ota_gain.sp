* ota_gain: integrator OTA differential DC gain
* ---------------------------------------------------------------------------
* ota_gain.sp  Integrator OTA DC gain in the integration phase
* ---------------------------------------------------------------------------

.include spice/st_bias.spice

* ---------------------------------------------------------------------------
* Supply, bias and front-end
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* ---------------------------------------------------------------------------
* OTA, CMFB and the network held in its PHI2 state (bs = 0)
* ---------------------------------------------------------------------------

* own supplies, for the current budgets
Vddo  VDDO 0 {vdd}
Vddc  VDDC 0 {vdd}
xota  VDDO 0 SUMP SUMN OUTP OUTN CMC PGATE st_ota
xcmfb VDDC 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb
xnet  VEL VER 0 SUMP SUMN OUTP OUTN INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Ccmpp INTP 0 3f
Ccmpn INTN 0 3f

Vphi1 PHI1 0 0
Vphi2 PHI2 0 {vdd}
Vdl   D_L  0 0
Vdr   D_R  0 {vdd}
Vbl   B_L  0 {vdd}
Vbs   B_S  0 0
Vtl   T_L  0 {vdd}
Vtr   T_R  0 0
Vug   UG   0 0
Vint  INT  0 {vdd}
Vintb INTB 0 0
Vrst  RST  0 0

* ---------------------------------------------------------------------------
* Open-loop drive
* ---------------------------------------------------------------------------

* The summing nodes have no DC path in PHI2, so the bench drives them.
Vicm  ICM  0 0.65
Vid   ID   0 dc 0 ac 1
Einp  SUMP ICM ID 0  0.5
Einn  SUMN ICM ID 0 -0.5

* A DC operating point cannot see the charge that the switched-capacitor
* CMFB holds, so CMC is tied to the voltage at which that charge settles,
* CMC = out_cm - (VCM - VB), found by the search below. 10 MOhm is about
* the CMFB's own average resistance (5 us over 0.8 pF) and takes the pA
* to nA of the start-up clamp; the search reads v(CMC) for that reason.
Vcmc  CMCSET 0 0.5
Rcmc  CMCSET CMC 10meg

.control
set num_threads=1
save v(OUTP) v(OUTN) v(CMC) v(xcmfb.VCM) v(xcmfb.VB) i(Vddo) i(Vddc)

* working values live in the constant plot, ahead of every analysis
let low = 0.4
let high = 0.7
let middle = 0
let residue = 0
let out_cm = 0
let gain = 0
let dc_gain = 0
let ota_current = 0
let cmfb_current = 0

* CMFB settling point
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
let out_cm = (v(OUTP) + v(OUTN)) / 2
echo "cmc_v = $&middle"
echo "out_cm_v = $&out_cm"
let ota_current = -i(Vddo) * 1e6
let cmfb_current = -i(Vddc) * 1e6
echo "ota_supply_ua = $&ota_current"
echo "cmfb_supply_ua = $&cmfb_current"

* small-signal gain at zero differential input, 1 mHz
ac lin 1 1m 1m
let gain = mag(v(OUTP) - v(OUTN))
let dc_gain = db(gain)
echo "dc_gain_db = $&dc_gain"
.endc
.end
