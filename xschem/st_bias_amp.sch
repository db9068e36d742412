v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
st_bias_amp.sch  Two-stage Miller op-amp of the bias loop
------------------------------------------------------------} -200 -1160 0 0 0.4 0.4 {}
C {iopin.sym} -150 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -150 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -150 -920 0 0 {name=p3 lab=INP}
C {ipin.sym} -150 -880 0 0 {name=p4 lab=INN}
C {opin.sym} -150 -840 0 0 {name=p5 lab=OUT}
C {ipin.sym} -150 -800 0 0 {name=p6 lab=PGATE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1000 0 0 {name=MPTAIL1
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -970 0 1 {name=l7 sig_type=std_logic lab=TS1}
C {lab_pin.sym} 680 -1000 0 0 {name=l8 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 720 -1030 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -1000 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {tail: one unit stack, 0.5 uA at tt} 760 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -890 0 0 {name=MPTAIL2
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -860 0 1 {name=l11 sig_type=std_logic lab=TS2}
C {lab_pin.sym} 680 -890 0 0 {name=l12 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 720 -920 0 1 {name=l13 sig_type=std_logic lab=TS1}
C {lab_pin.sym} 720 -890 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -780 0 0 {name=MPTAIL3
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -750 0 1 {name=l15 sig_type=std_logic lab=TS3}
C {lab_pin.sym} 680 -780 0 0 {name=l16 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 720 -810 0 1 {name=l17 sig_type=std_logic lab=TS2}
C {lab_pin.sym} 720 -780 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -670 0 0 {name=MPTAIL4
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -640 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 -670 0 0 {name=l20 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 720 -700 0 1 {name=l21 sig_type=std_logic lab=TS3}
C {lab_pin.sym} 720 -670 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=MPIN_P1
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -470 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 -500 0 0 {name=l24 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 -530 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -500 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -350 0 0 {name=MPIN_N1
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -320 0 1 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 80 -350 0 0 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -380 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -350 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -500 0 0 {name=MPIN_P2
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 -470 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 230 -500 0 0 {name=l32 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 -530 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 270 -500 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -350 0 0 {name=MPIN_N2
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 -320 0 1 {name=l35 sig_type=std_logic lab=D}
C {lab_pin.sym} 230 -350 0 0 {name=l36 sig_type=std_logic lab=INN}
C {lab_pin.sym} 270 -380 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 270 -350 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MPIN_P3
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -470 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 -500 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -530 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -500 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -350 0 0 {name=MPIN_N3
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -320 0 1 {name=l43 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 -350 0 0 {name=l44 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -380 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -350 0 1 {name=l46 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -500 0 0 {name=MPIN_P4
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 570 -470 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 530 -500 0 0 {name=l48 sig_type=std_logic lab=INP}
C {lab_pin.sym} 570 -530 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 570 -500 0 1 {name=l50 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -350 0 0 {name=MPIN_N4
L=10
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 570 -320 0 1 {name=l51 sig_type=std_logic lab=D}
C {lab_pin.sym} 530 -350 0 0 {name=l52 sig_type=std_logic lab=INN}
C {lab_pin.sym} 570 -380 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 570 -350 0 1 {name=l54 sig_type=std_logic lab=TAIL}
T {input pair: 4 x 20/10 a side (800 um2), sigma(dVt) 0.54 mV; well on its source} 100 -600 0 0 0.25 0.25 {}
T {weak inversion keeps VSG low: tail VSD 0.2 V at ss -40 C with the inputs at 0.79 V} 100 -575 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MNLOAD_N1
L=20
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -180 0 1 {name=l55 sig_type=std_logic lab=D}
C {lab_pin.sym} 80 -150 0 0 {name=l56 sig_type=std_logic lab=D}
C {lab_pin.sym} 120 -120 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=MNLOAD_N2
L=20
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 -180 0 1 {name=l59 sig_type=std_logic lab=D}
C {lab_pin.sym} 230 -150 0 0 {name=l60 sig_type=std_logic lab=D}
C {lab_pin.sym} 270 -120 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MNLOAD_P1
L=20
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 -150 0 0 {name=l64 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 -120 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=MNLOAD_P2
L=20
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 570 -180 0 1 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 530 -150 0 0 {name=l68 sig_type=std_logic lab=D}
C {lab_pin.sym} 570 -120 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -150 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {load: nfet_01v8 (low Avt), W/L 1 a side so that VGS stays 0.47 V at ff 125 C} 100 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MNOUT1
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -180 0 1 {name=l71 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -150 0 0 {name=l72 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -150 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {second stage: 1 uA, weak inversion for gm} 1160 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -150 0 0 {name=MNOUT2
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1270 -180 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1230 -150 0 0 {name=l76 sig_type=std_logic lab=X}
C {lab_pin.sym} 1270 -120 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1000 0 0 {name=MPOUT_A1
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -970 0 1 {name=l79 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1080 -1000 0 0 {name=l80 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1120 -1030 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -1000 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -890 0 0 {name=MPOUT_A2
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -860 0 1 {name=l83 sig_type=std_logic lab=OA2}
C {lab_pin.sym} 1080 -890 0 0 {name=l84 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1120 -920 0 1 {name=l85 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1120 -890 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -780 0 0 {name=MPOUT_A3
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -750 0 1 {name=l87 sig_type=std_logic lab=OA3}
C {lab_pin.sym} 1080 -780 0 0 {name=l88 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1120 -810 0 1 {name=l89 sig_type=std_logic lab=OA2}
C {lab_pin.sym} 1120 -780 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -670 0 0 {name=MPOUT_A4
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -640 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -670 0 0 {name=l92 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1120 -700 0 1 {name=l93 sig_type=std_logic lab=OA3}
C {lab_pin.sym} 1120 -670 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1000 0 0 {name=MPOUT_B1
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -970 0 1 {name=l95 sig_type=std_logic lab=OA4}
C {lab_pin.sym} 1280 -1000 0 0 {name=l96 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1320 -1030 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -1000 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {output load: two unit stacks, 1 uA at tt} 1360 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -890 0 0 {name=MPOUT_B2
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -860 0 1 {name=l99 sig_type=std_logic lab=OA5}
C {lab_pin.sym} 1280 -890 0 0 {name=l100 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1320 -920 0 1 {name=l101 sig_type=std_logic lab=OA4}
C {lab_pin.sym} 1320 -890 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -780 0 0 {name=MPOUT_B3
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -750 0 1 {name=l103 sig_type=std_logic lab=OA6}
C {lab_pin.sym} 1280 -780 0 0 {name=l104 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1320 -810 0 1 {name=l105 sig_type=std_logic lab=OA5}
C {lab_pin.sym} 1320 -780 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -670 0 0 {name=MPOUT_B4
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -640 0 1 {name=l107 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 -670 0 0 {name=l108 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1320 -700 0 1 {name=l109 sig_type=std_logic lab=OA6}
C {lab_pin.sym} 1320 -670 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -400 0 0 {name=RZ
L=1600
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1100 -430 0 0 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 -370 0 0 {name=l112 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1080 -400 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {RZ: 1.6 MOhm, left-half-plane zero near the loop crossover} 1130 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -280 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -310 0 1 {name=l114 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1100 -250 0 1 {name=l115 sig_type=std_logic lab=X}
T {CC: 1.9 pF; 58 deg or more with 30 to 60 pF on PGATE} 1130 -290 0 0 0.2 0.2 {}
C {capa.sym} 100 100 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 70 0 1 {name=l116 sig_type=std_logic lab=X}
C {lab_pin.sym} 100 130 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} 250 100 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 250 70 0 1 {name=l118 sig_type=std_logic lab=D}
C {lab_pin.sym} 250 130 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} 400 100 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 70 0 1 {name=l120 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 130 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {capa.sym} 550 100 0 0 {name=CW4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 550 70 0 1 {name=l122 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 550 130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {capa.sym} 700 100 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 70 0 1 {name=l124 sig_type=std_logic lab=Z}
C {lab_pin.sym} 700 130 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {wire loads} 100 170 0 0 0.25 0.25 {}
