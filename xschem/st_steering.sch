v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_steering.sch  Phase gating for the sampling switches
----------------------------------------------------------------------} -40 -1120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -820 0 0 {name=p3 lab=PHI1}
C {ipin.sym} 0 -780 0 0 {name=p4 lab=PHI2}
C {ipin.sym} 0 -740 0 0 {name=p5 lab=PHI1D}
C {ipin.sym} 0 -700 0 0 {name=p6 lab=PHI2D}
C {ipin.sym} 0 -660 0 0 {name=p7 lab=BS}
C {ipin.sym} 0 -620 0 0 {name=p8 lab=INT_RST}
C {ipin.sym} 0 -580 0 0 {name=p9 lab=TRIM_EN}
C {ipin.sym} 0 -540 0 0 {name=p10 lab=TRIM_NEG}
C {opin.sym} 0 -500 0 0 {name=p11 lab=D_L}
C {opin.sym} 0 -460 0 0 {name=p12 lab=D_R}
C {opin.sym} 0 -420 0 0 {name=p13 lab=B_L}
C {opin.sym} 0 -380 0 0 {name=p14 lab=B_S}
C {opin.sym} 0 -340 0 0 {name=p15 lab=T_L}
C {opin.sym} 0 -300 0 0 {name=p16 lab=T_R}
C {opin.sym} 0 -260 0 0 {name=p17 lab=UG}
C {opin.sym} 0 -220 0 0 {name=p18 lab=INT}
C {opin.sym} 0 -180 0 0 {name=p19 lab=RST}
C {opin.sym} 0 -140 0 0 {name=p20 lab=INTB}
T {sky130_fd_sc_hd cells, VPWR VPB on VDD, VGND VNB on VSS} 300 -1000 0 0 0.3 0.3 {}
T {drive 1 cells: each output charges up to 100 fF of switch gates in about 1 ns at ss;
buf_2 on the undelayed lines, which open first} 300 -975 0 0 0.2 0.2 {}
T {bitstream polarity} 300 -920 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 400 -850 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -850 0 0 {name=l1 sig_type=std_logic lab=BS}
C {lab_pin.sym} 440 -850 0 1 {name=l2 sig_type=std_logic lab=BSB}
T {reference charge: D_L/D_R and B_L/B_S never overlap because BS
moves only while PHI2D is low} 300 -760 0 0 0.25 0.25 {}
C {sky130_stdcells/a21o_1.sym} 400 -620 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -660 0 0 {name=l3 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 320 -620 0 0 {name=l4 sig_type=std_logic lab=BS}
C {lab_pin.sym} 320 -580 0 0 {name=l5 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 480 -620 0 1 {name=l6 sig_type=std_logic lab=D_L}
T {D_L = PHI1D | (PHI2D & BS)} 340 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 750 -620 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 690 -640 0 0 {name=l7 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 690 -600 0 0 {name=l8 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 810 -620 0 1 {name=l9 sig_type=std_logic lab=D_R}
T {D_R = PHI2D & !BS} 690 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 400 -420 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -460 0 0 {name=l10 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 320 -420 0 0 {name=l11 sig_type=std_logic lab=BSB}
C {lab_pin.sym} 320 -380 0 0 {name=l12 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 480 -420 0 1 {name=l13 sig_type=std_logic lab=B_L}
T {B_L = PHI1D | (PHI2D & !BS)} 340 -370 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 750 -420 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 690 -440 0 0 {name=l14 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 690 -400 0 0 {name=l15 sig_type=std_logic lab=BS}
C {lab_pin.sym} 810 -420 0 1 {name=l16 sig_type=std_logic lab=B_S}
T {B_S = PHI2D & BS} 690 -370 0 0 0.2 0.2 {}
T {trim unit, active in bs = 1 cycles with TRIM_EN} 1100 -920 0 0 0.3 0.3 {}
C {sky130_stdcells/and3_1.sym} 1200 -820 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -860 0 0 {name=l17 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1140 -820 0 0 {name=l18 sig_type=std_logic lab=TRIM_EN}
C {lab_pin.sym} 1140 -780 0 0 {name=l19 sig_type=std_logic lab=TRIM_NEG}
C {lab_pin.sym} 1260 -820 0 1 {name=l20 sig_type=std_logic lab=TN}
T {TN = BS & TRIM_EN & TRIM_NEG} 1140 -770 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1550 -820 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1490 -860 0 0 {name=l21 sig_type=std_logic lab=TRIM_NEG}
C {lab_pin.sym} 1490 -820 0 0 {name=l22 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1490 -780 0 0 {name=l23 sig_type=std_logic lab=TRIM_EN}
C {lab_pin.sym} 1610 -820 0 1 {name=l24 sig_type=std_logic lab=TP}
T {TP = BS & TRIM_EN & !TRIM_NEG} 1490 -770 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 -640 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -640 0 0 {name=l25 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1240 -640 0 1 {name=l26 sig_type=std_logic lab=TNB}
C {sky130_stdcells/inv_1.sym} 1550 -640 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1510 -640 0 0 {name=l27 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1590 -640 0 1 {name=l28 sig_type=std_logic lab=TPB}
C {sky130_stdcells/a22o_1.sym} 1200 -450 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1120 -510 0 0 {name=l29 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 1120 -470 0 0 {name=l30 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1120 -430 0 0 {name=l31 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 1120 -390 0 0 {name=l32 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1280 -450 0 1 {name=l33 sig_type=std_logic lab=T_R}
T {T_R = (PHI1D & TN) | (PHI2D & TP)} 1140 -400 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 1550 -450 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1470 -510 0 0 {name=l34 sig_type=std_logic lab=PHI1D}
C {lab_pin.sym} 1470 -470 0 0 {name=l35 sig_type=std_logic lab=TNB}
C {lab_pin.sym} 1470 -430 0 0 {name=l36 sig_type=std_logic lab=PHI2D}
C {lab_pin.sym} 1470 -390 0 0 {name=l37 sig_type=std_logic lab=TPB}
C {lab_pin.sym} 1630 -450 0 1 {name=l38 sig_type=std_logic lab=T_L}
T {T_L = (PHI1D & !TN) | (PHI2D & !TP)} 1490 -400 0 0 0.2 0.2 {}
T {undelayed phases and reset} 300 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 400 -180 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -180 0 0 {name=l39 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 440 -180 0 1 {name=l40 sig_type=std_logic lab=UG}
T {UG = PHI1} 340 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 650 -180 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -180 0 0 {name=l41 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 690 -180 0 1 {name=l42 sig_type=std_logic lab=INT}
T {INT = PHI2} 590 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 900 -180 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 -180 0 0 {name=l43 sig_type=std_logic lab=INT_RST}
C {lab_pin.sym} 940 -180 0 1 {name=l44 sig_type=std_logic lab=RST}
T {RST = INT_RST} 840 -130 0 0 0.2 0.2 {}
T {wire loads} 1150 -260 0 0 0.3 0.3 {}
C {capa.sym} 1200 -180 0 0 {name=CW1
m=1
value=5f}
C {lab_pin.sym} 1200 -210 0 1 {name=l45 sig_type=std_logic lab=D_L}
C {lab_pin.sym} 1200 -150 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 -180 0 0 {name=CW2
m=1
value=5f}
C {lab_pin.sym} 1320 -210 0 1 {name=l47 sig_type=std_logic lab=D_R}
C {lab_pin.sym} 1320 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 -180 0 0 {name=CW3
m=1
value=5f}
C {lab_pin.sym} 1440 -210 0 1 {name=l49 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 1440 -150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 1560 -180 0 0 {name=CW4
m=1
value=5f}
C {lab_pin.sym} 1560 -210 0 1 {name=l51 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 1560 -150 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 1680 -180 0 0 {name=CW5
m=1
value=5f}
C {lab_pin.sym} 1680 -210 0 1 {name=l53 sig_type=std_logic lab=T_L}
C {lab_pin.sym} 1680 -150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 -30 0 0 {name=CW6
m=1
value=5f}
C {lab_pin.sym} 1200 -60 0 1 {name=l55 sig_type=std_logic lab=T_R}
C {lab_pin.sym} 1200 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 -30 0 0 {name=CW7
m=1
value=5f}
C {lab_pin.sym} 1320 -60 0 1 {name=l57 sig_type=std_logic lab=UG}
C {lab_pin.sym} 1320 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 -30 0 0 {name=CW8
m=1
value=5f}
C {lab_pin.sym} 1440 -60 0 1 {name=l59 sig_type=std_logic lab=INT}
C {lab_pin.sym} 1440 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1560 -30 0 0 {name=CW9
m=1
value=5f}
C {lab_pin.sym} 1560 -60 0 1 {name=l61 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1560 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 650 -60 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -60 0 0 {name=l63 sig_type=std_logic lab=INT}
C {lab_pin.sym} 690 -60 0 1 {name=l64 sig_type=std_logic lab=INTB}
T {INTB = !INT, taken after the INT buffer so
that the dummies close after the INT switch opens} 590 -10 0 0 0.2 0.2 {}
C {capa.sym} 1680 -30 0 0 {name=CW10
m=1
value=5f}
C {lab_pin.sym} 1680 -60 0 1 {name=l65 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 1680 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
