v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_frontend.sch  PNP core, PMOS sources, R1 R2 R3
----------------------------------------------------------------------} -700 -1300 0 0 0.4 0.4 {}

C {iopin.sym} -700 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -1070 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -1040 0 0 {name=p3 lab=PGATE}
C {opin.sym} -700 -1010 0 0 {name=p4 lab=VA}
C {opin.sym} -700 -980 0 0 {name=p5 lab=VB}
C {opin.sym} -700 -950 0 0 {name=p6 lab=VEL}
C {opin.sym} -700 -920 0 0 {name=p7 lab=VER}

T {PMOS source units, bias pair 1 + 5} -120 -1100 0 0 0.35 0.35 {}
T {PMOS source units, core pair 1 + 5} 1780 -1100 0 0 0.35 0.35 {}
T {Each unit is four pfet_01v8_lvt W = 4 L = 20 in series. W/L of 4/80 puts V_ov near 0.6 V, so
sigma(I)/I is about 0.16 % a unit. Four in series because the kit's bins stop at L = 20.
lvt keeps V_SG below 1.35 V at ss, -40 C. The 1:5 ratio sets p = 5 in both pairs.} -120 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -900 0 0 {name=MP1[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -930 0 1 {name=l1 lab=VDD,S1_1,S1_2,S1_3}
C {lab_pin.sym} -80 -870 0 1 {name=l2 lab=S1_1,S1_2,S1_3,VA}
C {lab_pin.sym} -120 -900 0 0 {name=l3 lab=PGATE}
C {lab_pin.sym} -80 -900 0 1 {name=l4 lab=VDD}
T {Q1} -110 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=MP2[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l5 lab=VDD,S2_1,S2_2,S2_3}
C {lab_pin.sym} 220 -870 0 1 {name=l6 lab=S2_1,S2_2,S2_3,VB}
C {lab_pin.sym} 180 -900 0 0 {name=l7 lab=PGATE}
C {lab_pin.sym} 220 -900 0 1 {name=l8 lab=VDD}
T {Q2} 190 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -900 0 0 {name=MP3[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -930 0 1 {name=l9 lab=VDD,S3_1,S3_2,S3_3}
C {lab_pin.sym} 520 -870 0 1 {name=l10 lab=S3_1,S3_2,S3_3,VB}
C {lab_pin.sym} 480 -900 0 0 {name=l11 lab=PGATE}
C {lab_pin.sym} 520 -900 0 1 {name=l12 lab=VDD}
T {Q2} 490 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=MP4[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=l13 lab=VDD,S4_1,S4_2,S4_3}
C {lab_pin.sym} 820 -870 0 1 {name=l14 lab=S4_1,S4_2,S4_3,VB}
C {lab_pin.sym} 780 -900 0 0 {name=l15 lab=PGATE}
C {lab_pin.sym} 820 -900 0 1 {name=l16 lab=VDD}
T {Q2} 790 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -900 0 0 {name=MP5[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 1 {name=l17 lab=VDD,S5_1,S5_2,S5_3}
C {lab_pin.sym} 1120 -870 0 1 {name=l18 lab=S5_1,S5_2,S5_3,VB}
C {lab_pin.sym} 1080 -900 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 1120 -900 0 1 {name=l20 lab=VDD}
T {Q2} 1090 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=MP6[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l21 lab=VDD,S6_1,S6_2,S6_3}
C {lab_pin.sym} 1420 -870 0 1 {name=l22 lab=S6_1,S6_2,S6_3,VB}
C {lab_pin.sym} 1380 -900 0 0 {name=l23 lab=PGATE}
C {lab_pin.sym} 1420 -900 0 1 {name=l24 lab=VDD}
T {Q2} 1390 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MP7[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=l25 lab=VDD,S7_1,S7_2,S7_3}
C {lab_pin.sym} 1820 -870 0 1 {name=l26 lab=S7_1,S7_2,S7_3,VEL}
C {lab_pin.sym} 1780 -900 0 0 {name=l27 lab=PGATE}
C {lab_pin.sym} 1820 -900 0 1 {name=l28 lab=VDD}
T {QL} 1790 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MP8[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 1 {name=l29 lab=VDD,S8_1,S8_2,S8_3}
C {lab_pin.sym} 2120 -870 0 1 {name=l30 lab=S8_1,S8_2,S8_3,VER}
C {lab_pin.sym} 2080 -900 0 0 {name=l31 lab=PGATE}
C {lab_pin.sym} 2120 -900 0 1 {name=l32 lab=VDD}
T {QR} 2090 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -900 0 0 {name=MP9[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 1 {name=l33 lab=VDD,S9_1,S9_2,S9_3}
C {lab_pin.sym} 2420 -870 0 1 {name=l34 lab=S9_1,S9_2,S9_3,VER}
C {lab_pin.sym} 2380 -900 0 0 {name=l35 lab=PGATE}
C {lab_pin.sym} 2420 -900 0 1 {name=l36 lab=VDD}
T {QR} 2390 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -900 0 0 {name=MP10[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 1 {name=l37 lab=VDD,S10_1,S10_2,S10_3}
C {lab_pin.sym} 2720 -870 0 1 {name=l38 lab=S10_1,S10_2,S10_3,VER}
C {lab_pin.sym} 2680 -900 0 0 {name=l39 lab=PGATE}
C {lab_pin.sym} 2720 -900 0 1 {name=l40 lab=VDD}
T {QR} 2690 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -900 0 0 {name=MP11[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 1 {name=l41 lab=VDD,S11_1,S11_2,S11_3}
C {lab_pin.sym} 3020 -870 0 1 {name=l42 lab=S11_1,S11_2,S11_3,VER}
C {lab_pin.sym} 2980 -900 0 0 {name=l43 lab=PGATE}
C {lab_pin.sym} 3020 -900 0 1 {name=l44 lab=VDD}
T {QR} 2990 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -900 0 0 {name=MP12[3:0] L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -930 0 1 {name=l45 lab=VDD,S12_1,S12_2,S12_3}
C {lab_pin.sym} 3320 -870 0 1 {name=l46 lab=S12_1,S12_2,S12_3,VER}
C {lab_pin.sym} 3280 -900 0 0 {name=l47 lab=PGATE}
C {lab_pin.sym} 3320 -900 0 1 {name=l48 lab=VDD}
T {QR} 3290 -840 0 0 0.3 0.3 {}

T {PNP groups} -120 -640 0 0 0.35 0.35 {}
T {Four pnp_05v5_W3p40L3p40 units each. The large unit keeps the ikf and r_e error on
Delta V_BE below 0.15 mV, and four units halve the QL/QR I_S and xti mismatch.
Q2 and QR run at five times the density of Q1 and QL, so R2 cancels the beta of QR.} -120 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} -100 -420 0 0 {name=Q1[3:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -450 0 1 {name=l49 lab=E1}
C {lab_pin.sym} -80 -390 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -120 -420 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 -420 0 0 {name=Q2[3:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l52 lab=VB}
C {lab_pin.sym} 320 -390 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 280 -420 0 0 {name=l54 lab=B2}
C {sky130_fd_pr/pnp_05v5.sym} 700 -420 0 0 {name=QL[3:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l55 lab=VEL}
C {lab_pin.sym} 720 -390 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 680 -420 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1100 -420 0 0 {name=QR[3:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 1 {name=l58 lab=VER}
C {lab_pin.sym} 1120 -390 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1080 -420 0 0 {name=l60 lab=VSS}

T {R1, 4 x 20 um res_high_po_0p35, 83 kOhm} -120 -260 0 0 0.35 0.35 {}
T {Sets I_C = V_T ln(p_eff) / R1 near 0.5 uA.} -120 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 -120 0 0 {name=R1[3:0] L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -150 0 1 {name=l61 lab=VA,R1_1,R1_2,R1_3}
C {lab_pin.sym} -60 -90 0 1 {name=l62 lab=R1_1,R1_2,R1_3,E1}
C {lab_pin.sym} -80 -120 0 0 {name=l63 lab=VSS}

T {R2, 18 um res_high_po_0p35, 18.9 kOhm} 500 -260 0 0 0.35 0.35 {}
T {R1 / p_eff with p_eff near 4.44 at 27 C.} 500 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -120 0 0 {name=R2 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -150 0 1 {name=l64 lab=B2}
C {lab_pin.sym} 560 -90 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 540 -120 0 0 {name=l66 lab=VSS}

T {R3, 12 x 200 um res_high_po_0p35, 2.4 MOhm} 1100 -260 0 0 0.35 0.35 {}
T {About 29 x R1. It bleeds V_B / R3 from Q2, so ln(p_eff) rises with temperature and
cancels the body tc1 of res_high_po. Twelve segments balance the vbe_ptat error at
-40 and 125 C.} 1100 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -40 0 0 {name=R3[11:0] L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -70 0 1 {name=l67 lab=VB,R3_1,R3_2,R3_3,R3_4,R3_5,R3_6,R3_7,R3_8,R3_9,R3_10,R3_11}
C {lab_pin.sym} 1160 -10 0 1 {name=l68 lab=R3_1,R3_2,R3_3,R3_4,R3_5,R3_6,R3_7,R3_8,R3_9,R3_10,R3_11,VSS}
C {lab_pin.sym} 1140 -40 0 0 {name=l69 lab=VSS}
