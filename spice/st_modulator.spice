* ---------------------------------------------------------------------------
* st_modulator.spice  Incremental switched-capacitor modulator
* ---------------------------------------------------------------------------

.subckt st_modulator VDD VSS PGATE VEL VER PHI1 PHI2 PHI1D PHI2D STROBE
+ INT_RST TRIM_EN TRIM_NEG BS

* phase steering
xsteer VDD VSS PHI1 PHI2 PHI1D PHI2D BS INT_RST TRIM_EN TRIM_NEG
+ D_L D_R B_L B_S T_L T_R UG INT RST INTB  st_steering

* integrator
xnet  VEL VER VSS SUMP SUMN OUTP OUTN INTP INTN
+ D_L D_R B_L B_S T_L T_R UG INT RST INTB  st_sc_network
xota  VDD VSS SUMP SUMN OUTP OUTN CMC PGATE      st_ota
xcmfb VDD VSS OUTP OUTN CMC PHI1 PHI2 PGATE      st_cmfb

* decision, cleared by the integrator reset
xcmp  VDD VSS INTP INTN STROBE INT_RST BS BSB    st_comparator
.ends st_modulator
