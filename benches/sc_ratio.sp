* sc_ratio: dV_BE group against V_BE unit charge into a held summing node
* ---------------------------------------------------------------------------
* sc_ratio.sp  Sampling charge ratio of the network alone
* ---------------------------------------------------------------------------

xnet VEL VER 0 SUMP SUMN OUTP OUTN INTP INTN
+    D_L D_R B_L B_S T_L T_R UG INT RST INTB st_sc_network

* ---------------------------------------------------------------------------
* Held nodes
* ---------------------------------------------------------------------------

* VEL and VER sit 0.2 V apart, five times dV_BE, so that the group's charge
* is well above any charge the control edges couple into the summing nodes.
* The summing nodes, the integrator outputs and the C_INT plates are held
* at the OTA's common mode.
Vel   VEL  0 0.60
Ver   VER  0 0.80
Vsump SUMP 0 0.65
Vsumn SUMN 0 0.65
Voutp OUTP 0 0.65
Voutn OUTN 0 0.65
Vintp INTP 0 0.65
Vintn INTN 0 0.65

* Charge meters: the current of each held summing node into 1 pF, so that
* 1 V is 1 pC. Each integrates with the same steps as the network's own
* capacitors, so the sum is exact at any step size.
Fqp 0 QP Vsump 1
Cqp QP 0 1p
Rqp QP 0 1e12
Fqn 0 QN Vsumn 1
Cqn QN 0 1p
Rqn QN 0 1e12

* The same on the C_INT plates. In a conversion INT leaves them floating
* from PHI2 to PHI2, so a plate or control that moves in between couples
* its charge into the held state.
Fqip 0 QIP Vintp 1
Cqip QIP 0 1p
Rqip QIP 0 1e12
Fqin 0 QIN Vintn 1
Cqin QIN 0 1p
Rqin QIN 0 1e12

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------

* Steering levels through 1 kOhm with 2 ns edges and 20 ns gaps. The group
* moves at 2 us (DP from VEL to VER, DN from VER to VEL) and the V_BE units
* at 4 us (BP from VEL to VSS, BN from VSS to VEL). INT is open, and the
* trim units stay on VEL and VER.
Vdl  D_L_S 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vdr  D_R_S 0 pwl(0 0 2.02u 0 2.022u {vdd})
Vbl  B_L_S 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Vbs  B_S_S 0 pwl(0 0 4.02u 0 4.022u {vdd})
Vtl  T_L_S 0 {vdd}
Vtr  T_R_S 0 0
Vug  UG_S  0 0
Vint INT_S 0 0
Vrst RST_S 0 0
Vib  INTB_S 0 0

Rdl  D_L_S D_L 1k
Rdr  D_R_S D_R 1k
Rbl  B_L_S B_L 1k
Rbs  B_S_S B_S 1k
Rtl  T_L_S T_L 1k
Rtr  T_R_S T_R 1k
Rug  UG_S  UG  1k
Rint INT_S INT 1k
Rrst RST_S RST 1k
Rib  INTB_S INTB 1k

.control
set num_threads=1
save v(qp) v(qn) v(qip) v(qin)
tran 1n 6u

* ---------------------------------------------------------------------------
* Charges and ratios
* ---------------------------------------------------------------------------

meas tran qp_start find v(qp) at=1.9u
meas tran qp_group find v(qp) at=3.9u
meas tran qp_vbe   find v(qp) at=5.9u
meas tran qn_start find v(qn) at=1.9u
meas tran qn_group find v(qn) at=3.9u
meas tran qn_vbe   find v(qn) at=5.9u
let qheld = v(qip) - v(qin)
meas tran qh_start find qheld at=1.9u
meas tran qh_group find qheld at=3.9u
meas tran qh_vbe   find qheld at=5.9u

* charge per volt of bottom-plate step, in pF
let cp_group = (qp_group - qp_start) / (0.80 - 0.60)
let cp_vbe   = (qp_vbe - qp_group) / (0 - 0.60)
let cn_group = (qn_group - qn_start) / (0.60 - 0.80)
let cn_vbe   = (qn_vbe - qn_group) / (0.60 - 0)

let ratio_p = cp_group / cp_vbe
let ratio_n = cn_group / cn_vbe
let error_p_pct = 100 * (ratio_p / 16 - 1)
let error_n_pct = 100 * (ratio_n / 16 - 1)

* the row holds the half further from 16
let ratio_error_pct = error_p_pct
if abs(error_n_pct) > abs(error_p_pct)
  let ratio_error_pct = error_n_pct
end

* Coupling of each move into the C_INT plates, INTP's less INTN's, per
* volt of the P half's plate step, controls included. Both halves move,
* so matched wiring gives zero.
let held_group_ff = 1000 * (qh_group - qh_start) / (0.80 - 0.60)
let held_vbe_ff   = 1000 * (qh_vbe - qh_group) / (0 - 0.60)

let group_p_ff = 1000 * cp_group
let vbe_p_ff   = 1000 * cp_vbe
let group_n_ff = 1000 * cn_group
let vbe_n_ff   = 1000 * cn_vbe

echo "group_p_ff = $&group_p_ff"
echo "vbe_p_ff = $&vbe_p_ff"
echo "group_n_ff = $&group_n_ff"
echo "vbe_n_ff = $&vbe_n_ff"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "error_p_pct = $&error_p_pct"
echo "error_n_pct = $&error_n_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "held_group_ff = $&held_group_ff"
echo "held_vbe_ff = $&held_vbe_ff"
.endc
.end
