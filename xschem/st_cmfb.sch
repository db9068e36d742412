v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_cmfb.sch  Switched-capacitor CMFB and its VCM reference
----------------------------------------------------------------------} -40 -1400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -1120 0 0 {name=p3 lab=OUTP}
C {ipin.sym} 0 -1080 0 0 {name=p4 lab=OUTN}
C {opin.sym} 0 -1040 0 0 {name=p5 lab=CMC}
C {ipin.sym} 0 -1000 0 0 {name=p6 lab=PHI1}
C {ipin.sym} 0 -960 0 0 {name=p7 lab=PHI2}
C {ipin.sym} 0 -920 0 0 {name=p8 lab=PGATE}
T {VCM and control-voltage reference} 300 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MU1
W=4
L=20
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
C {lab_pin.sym} 420 -630 0 1 {name=l1 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 -600 0 0 {name=l2 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -570 0 1 {name=l3 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {unit stack, 0.5 uA} 340 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -750 0 0 {name=MU2
W=4
L=20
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
C {lab_pin.sym} 420 -780 0 1 {name=l5 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 -750 0 0 {name=l6 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -720 0 1 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 -750 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=MU3
W=4
L=20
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
C {lab_pin.sym} 420 -930 0 1 {name=l9 sig_type=std_logic lab=S3}
C {lab_pin.sym} 380 -900 0 0 {name=l10 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -870 0 1 {name=l11 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 -900 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1050 0 0 {name=MU4
W=4
L=20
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
C {lab_pin.sym} 420 -1080 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -1050 0 0 {name=l14 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -1020 0 1 {name=l15 sig_type=std_logic lab=S3}
C {lab_pin.sym} 420 -1050 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -600 0 0 {name=R1
L=245
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 650 -630 0 1 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 650 -570 0 1 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 630 -600 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {I*R adds a PTAT step to the CTAT
V_GS of MNR, so VCM stays near 0.65 V} 610 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 630 -400 0 0 {name=MNR
W=1.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 650 -430 0 1 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 610 -400 0 0 {name=l21 sig_type=std_logic lab=VB}
C {lab_pin.sym} 650 -370 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -400 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {replica of the OTA sinks, W/4.4 at
0.5 uA: VB is the control voltage
that puts the outputs at VCM} 570 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CDC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l24 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 900 -570 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {decoupling, 0.46 pF} 860 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CDB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l26 sig_type=std_logic lab=VB}
C {lab_pin.sym} 900 -370 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {decoupling, 0.46 pF} 860 -355 0 0 0.2 0.2 {}
T {Sense capacitors} 1200 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1150 0 0 {name=CC1 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -1180 0 1 {name=l28 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1300 -1120 0 1 {name=l29 sig_type=std_logic lab=OUTP}
T {25 fF: holds CMC
through the phase gaps} 1260 -1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -1150 0 0 {name=CC2 model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -1180 0 1 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1450 -1120 0 1 {name=l31 sig_type=std_logic lab=OUTN}
T {matches CC1} 1410 -1105 0 0 0.2 0.2 {}
T {Set A: charged to VCM - VB in PHI1, across the outputs in PHI2} 1200 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -850 0 0 {name=CSA1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -880 0 1 {name=l32 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1300 -820 0 1 {name=l33 sig_type=std_logic lab=OA1}
T {400 fF, large against CMC's own
capacitance: one transfer removes
most of a start-up error} 1260 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -850 0 0 {name=CSA2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -880 0 1 {name=l34 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1450 -820 0 1 {name=l35 sig_type=std_logic lab=OA2}
T {matches CSA1} 1410 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -850 0 0 {name=MSA1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -880 0 1 {name=l36 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -850 0 0 {name=l37 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1720 -820 0 1 {name=l38 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1720 -850 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {W=1: 46 kOhm at 0.8 V at ss,
18 ns on 400 fF} 1640 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -850 0 0 {name=MSA2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -880 0 1 {name=l40 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1880 -850 0 0 {name=l41 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1920 -820 0 1 {name=l42 sig_type=std_logic lab=OA2}
C {lab_pin.sym} 1920 -850 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -850 0 0 {name=MSA3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -880 0 1 {name=l44 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2080 -850 0 0 {name=l45 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2120 -820 0 1 {name=l46 sig_type=std_logic lab=MA}
C {lab_pin.sym} 2120 -850 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -850 0 0 {name=MSA4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -880 0 1 {name=l48 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2280 -850 0 0 {name=l49 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2320 -820 0 1 {name=l50 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 2320 -850 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -850 0 0 {name=MSA5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2520 -880 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2480 -850 0 0 {name=l53 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2520 -820 0 1 {name=l54 sig_type=std_logic lab=OA2}
C {lab_pin.sym} 2520 -850 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -850 0 0 {name=MSA6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -880 0 1 {name=l56 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2680 -850 0 0 {name=l57 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2720 -820 0 1 {name=l58 sig_type=std_logic lab=MA}
C {lab_pin.sym} 2720 -850 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {Set B: charged to VCM - VB in PHI2, across the outputs in PHI1} 1200 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=CSB1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 1 {name=l60 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1300 -470 0 1 {name=l61 sig_type=std_logic lab=OB1}
T {matches CSA1} 1260 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -500 0 0 {name=CSB2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -530 0 1 {name=l62 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1450 -470 0 1 {name=l63 sig_type=std_logic lab=OB2}
T {matches CSA1} 1410 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=MSB1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -530 0 1 {name=l64 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -500 0 0 {name=l65 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1720 -470 0 1 {name=l66 sig_type=std_logic lab=OB1}
C {lab_pin.sym} 1720 -500 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -500 0 0 {name=MSB2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 0 1 {name=l68 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1880 -500 0 0 {name=l69 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1920 -470 0 1 {name=l70 sig_type=std_logic lab=OB2}
C {lab_pin.sym} 1920 -500 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -500 0 0 {name=MSB3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -530 0 1 {name=l72 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2080 -500 0 0 {name=l73 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2120 -470 0 1 {name=l74 sig_type=std_logic lab=MB}
C {lab_pin.sym} 2120 -500 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -500 0 0 {name=MSB4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2320 -530 0 1 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2280 -500 0 0 {name=l77 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2320 -470 0 1 {name=l78 sig_type=std_logic lab=OB1}
C {lab_pin.sym} 2320 -500 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -500 0 0 {name=MSB5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2520 -530 0 1 {name=l80 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2480 -500 0 0 {name=l81 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2520 -470 0 1 {name=l82 sig_type=std_logic lab=OB2}
C {lab_pin.sym} 2520 -500 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -500 0 0 {name=MSB6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -530 0 1 {name=l84 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2680 -500 0 0 {name=l85 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2720 -470 0 1 {name=l86 sig_type=std_logic lab=MB}
C {lab_pin.sym} 2720 -500 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {Start-up clamp} 300 -250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MCL1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 -70 0 1 {name=l90 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 420 -100 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {CMC holds charge only, so a DC operating point
would leave it at VSS with the outputs at VDD.
The followers hold CMC near out_cm - 0.25 V there;
in operation their V_GS is about 0.13 V and they carry pA} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MCL2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -70 0 1 {name=l94 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 720 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {matches MCL1} 640 -55 0 0 0.2 0.2 {}
