* noise: front-end and integrator noise spectra for the resolution estimate
* ---------------------------------------------------------------------------
* noise.sp  Noise spectra of the front-end and the integrator OTA
* ---------------------------------------------------------------------------

.include spice/st_bias.spice

* ---------------------------------------------------------------------------
* Supply, bias and front-end, loaded by the network in PHI1
* ---------------------------------------------------------------------------

Vdd   VDD 0 {vdd}
xbias VDD 0 PGATE VA VB VEL VER st_bias

* The top plates sit at the OTA's virtual ground, so in PHI1 VEL carries
* 16 + 1 + 1 units and its two reservoirs, and VER 16 + 1 and its two. Bare
* capacitors stand in for the network here, because its switches' noise is
* counted as kT/C and the OTA's noise at its own node.
XCLOADL VEL 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=20
XCLOADR VER 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=19

* ---------------------------------------------------------------------------
* OTA, CMFB and network, fed from noiseless copies of VEL and VER
* ---------------------------------------------------------------------------

Vvel  VELQ 0 0.6
Vver  VERQ 0 0.65
xota  VDD 0 SUMP SUMN OUTP OUTN CMC PGATE st_ota
xcmfb VDD 0 OUTP OUTN CMC PHI1 PHI2 PGATE st_cmfb
xnet  VELQ VERQ 0 SUMP SUMN OUTP OUTN INTP INTN
+     D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network
Ccmpp INTP 0 3f
Ccmpn INTN 0 3f

* ---------------------------------------------------------------------------
* Phases, PHI1 of a bs = 0 cycle until the control section moves to PHI2
* ---------------------------------------------------------------------------

Vphi1 PHI1 0 {vdd}
Vphi2 PHI2 0 0
Vdl   D_L  0 {vdd}
Vdr   D_R  0 0
Vbl   B_L  0 {vdd}
Vbs   B_S  0 0
Vtl   T_L  0 {vdd}
Vtr   T_R  0 0
Vug   UG   0 {vdd}
Vint  INT  0 0
Vintb INTB 0 {vdd}
Vrst  RST  0 0

* ---------------------------------------------------------------------------
* DC aids, kept out of the noise
* ---------------------------------------------------------------------------

* In PHI2 the summing nodes hold charge only, so 1 GOhm from each C_INT
* plate to its summing node sets the DC point. Its thermal noise would put
* a kT/C of its own on the summing nodes, so it is made noiseless.
Rdcp  INTN SUMP 1g noisy=0
Rdcn  INTP SUMN 1g noisy=0

* CMC is tied to the voltage at which the switched-capacitor CMFB charge
* settles, found by the search below, through a noiseless 10 MOhm.
Vcmc  CMCSET 0 0.5
Rcmc  CMCSET CMC 10meg noisy=0

* the noise analyses refer their input to this source, which is unused
Vref  REF 0 dc 0 ac 1
Rref  REF 0 1k noisy=0

.control
set num_threads=1
* The operating point inside .noise takes no gmin steps, and with the
* default 100 iterations it failed to converge at tt.
option itl1=1000

* working values live in the constant plot, ahead of every analysis
let low = 0
let high = 0
let middle = 0
let residue = 0
let vel_op = 0
let ver_op = 0
let supply = 0

* front-end levels, copied onto the OTA's network
op
let supply = v(VDD)
let vel_op = v(VEL)
let ver_op = v(VER)
alter Vvel dc = vel_op
alter Vver dc = ver_op
wrdata point.txt vel_op ver_op

* Front-end spectra, with the per-device totals of the difference. Each
* .noise leaves its integrated plot current, and its spectra are in the
* plot before it.
noise v(VER, VEL) Vref dec 20 1 1g 1
print all > delta_devices.txt
setplot previous
wrdata delta.txt onoise_spectrum
noise v(VEL) Vref dec 20 1 1g
setplot previous
wrdata vel.txt onoise_spectrum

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
  alter Vcmc dc = middle

  * summing nodes, where the OTA's input noise is sampled
  noise v(SUMP, SUMN) Vref dec 20 1 1g
  setplot previous
  if $phase = 1
    wrdata summing_phi1.txt onoise_spectrum
  else
    wrdata summing_phi2.txt onoise_spectrum
  end
end
.endc
.end
