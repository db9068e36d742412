v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
st_startup.sch  Start-up of the PTAT bias loop
------------------------------------------------------------} -200 -1160 0 0 0.4 0.4 {}
C {iopin.sym} -150 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -150 -960 0 0 {name=p2 lab=VSS}
C {iopin.sym} -150 -920 0 0 {name=p3 lab=PGATE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1000 0 0 {name=MS1
L=20
W=1.1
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
C {lab_pin.sym} 220 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -1000 0 0 {name=l2 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -970 0 1 {name=l3 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 220 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -890 0 0 {name=MS2
L=20
W=1.1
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
C {lab_pin.sym} 220 -920 0 1 {name=l5 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 180 -890 0 0 {name=l6 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -860 0 1 {name=l7 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 220 -890 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -780 0 0 {name=MS3
L=20
W=1.1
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
C {lab_pin.sym} 220 -810 0 1 {name=l9 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 180 -780 0 0 {name=l10 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -750 0 1 {name=l11 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 220 -780 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -670 0 0 {name=MS4
L=20
W=1.1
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
C {lab_pin.sym} 220 -700 0 1 {name=l13 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 180 -670 0 0 {name=l14 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -640 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 -670 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {sense: the unit stack at W = 1.1 um,
0.28 to 0.31 of the unit current at tt, ss and ff;
the unit's length keeps its speed} 260 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MR1
L=15
W=0.42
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
C {lab_pin.sym} 220 -530 0 1 {name=l17 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 -500 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -470 0 1 {name=l19 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -500 0 0 {name=MR2
L=15
W=0.42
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
C {lab_pin.sym} 350 -530 0 1 {name=l21 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 310 -500 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -470 0 1 {name=l23 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 350 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -500 0 0 {name=MR3
L=15
W=0.42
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
C {lab_pin.sym} 480 -530 0 1 {name=l25 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 440 -500 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -470 0 1 {name=l27 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 480 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 -500 0 0 {name=MR4
L=15
W=0.42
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
C {lab_pin.sym} 610 -530 0 1 {name=l29 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 570 -500 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -470 0 1 {name=l31 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 610 -500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=MR5
L=15
W=0.42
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
C {lab_pin.sym} 740 -530 0 1 {name=l33 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 700 -500 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -470 0 1 {name=l35 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 740 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -500 0 0 {name=MR6
L=15
W=0.42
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
C {lab_pin.sym} 870 -530 0 1 {name=l37 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 830 -500 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -470 0 1 {name=l39 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 870 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=MR7
L=15
W=0.42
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
C {lab_pin.sym} 1000 -530 0 1 {name=l41 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 960 -500 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -470 0 1 {name=l43 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 1000 -500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -500 0 0 {name=MR8
L=15
W=0.42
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
C {lab_pin.sym} 1130 -530 0 1 {name=l45 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 1090 -500 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -470 0 1 {name=l47 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 1130 -500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -500 0 0 {name=MR9
L=15
W=0.42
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
C {lab_pin.sym} 1260 -530 0 1 {name=l49 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 1220 -500 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -470 0 1 {name=l51 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 1260 -500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -500 0 0 {name=MR10
L=15
W=0.42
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
C {lab_pin.sym} 1390 -530 0 1 {name=l53 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 1350 -500 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -470 0 1 {name=l55 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1390 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MR11
L=15
W=0.42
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
C {lab_pin.sym} 220 -430 0 1 {name=l57 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 180 -400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l59 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 220 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -400 0 0 {name=MR12
L=15
W=0.42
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
C {lab_pin.sym} 350 -430 0 1 {name=l61 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 310 -400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -370 0 1 {name=l63 sig_type=std_logic lab=Q12}
C {lab_pin.sym} 350 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MR13
L=15
W=0.42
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
C {lab_pin.sym} 480 -430 0 1 {name=l65 sig_type=std_logic lab=Q12}
C {lab_pin.sym} 440 -400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -370 0 1 {name=l67 sig_type=std_logic lab=Q13}
C {lab_pin.sym} 480 -400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 -400 0 0 {name=MR14
L=15
W=0.42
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
C {lab_pin.sym} 610 -430 0 1 {name=l69 sig_type=std_logic lab=Q13}
C {lab_pin.sym} 570 -400 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -370 0 1 {name=l71 sig_type=std_logic lab=Q14}
C {lab_pin.sym} 610 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MR15
L=15
W=0.42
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
C {lab_pin.sym} 740 -430 0 1 {name=l73 sig_type=std_logic lab=Q14}
C {lab_pin.sym} 700 -400 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -370 0 1 {name=l75 sig_type=std_logic lab=Q15}
C {lab_pin.sym} 740 -400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -400 0 0 {name=MR16
L=15
W=0.42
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
C {lab_pin.sym} 870 -430 0 1 {name=l77 sig_type=std_logic lab=Q15}
C {lab_pin.sym} 830 -400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -370 0 1 {name=l79 sig_type=std_logic lab=Q16}
C {lab_pin.sym} 870 -400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=MR17
L=15
W=0.42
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
C {lab_pin.sym} 1000 -430 0 1 {name=l81 sig_type=std_logic lab=Q16}
C {lab_pin.sym} 960 -400 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -370 0 1 {name=l83 sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1000 -400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -400 0 0 {name=MR18
L=15
W=0.42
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
C {lab_pin.sym} 1130 -430 0 1 {name=l85 sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1090 -400 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -370 0 1 {name=l87 sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1130 -400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MR19
L=15
W=0.42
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
C {lab_pin.sym} 1260 -430 0 1 {name=l89 sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1220 -400 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -370 0 1 {name=l91 sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1260 -400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -400 0 0 {name=MR20
L=15
W=0.42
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
C {lab_pin.sym} 1390 -430 0 1 {name=l93 sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1350 -400 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -370 0 1 {name=l95 sig_type=std_logic lab=Q20}
C {lab_pin.sym} 1390 -400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MR21
L=15
W=0.42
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
C {lab_pin.sym} 220 -330 0 1 {name=l97 sig_type=std_logic lab=Q20}
C {lab_pin.sym} 180 -300 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l99 sig_type=std_logic lab=Q21}
C {lab_pin.sym} 220 -300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -300 0 0 {name=MR22
L=15
W=0.42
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
C {lab_pin.sym} 350 -330 0 1 {name=l101 sig_type=std_logic lab=Q21}
C {lab_pin.sym} 310 -300 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -270 0 1 {name=l103 sig_type=std_logic lab=Q22}
C {lab_pin.sym} 350 -300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=MR23
L=15
W=0.42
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
C {lab_pin.sym} 480 -330 0 1 {name=l105 sig_type=std_logic lab=Q22}
C {lab_pin.sym} 440 -300 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -270 0 1 {name=l107 sig_type=std_logic lab=Q23}
C {lab_pin.sym} 480 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 -300 0 0 {name=MR24
L=15
W=0.42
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
C {lab_pin.sym} 610 -330 0 1 {name=l109 sig_type=std_logic lab=Q23}
C {lab_pin.sym} 570 -300 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -270 0 1 {name=l111 sig_type=std_logic lab=Q24}
C {lab_pin.sym} 610 -300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MR25
L=15
W=0.42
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
C {lab_pin.sym} 740 -330 0 1 {name=l113 sig_type=std_logic lab=Q24}
C {lab_pin.sym} 700 -300 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -270 0 1 {name=l115 sig_type=std_logic lab=Q25}
C {lab_pin.sym} 740 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MR26
L=15
W=0.42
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
C {lab_pin.sym} 870 -330 0 1 {name=l117 sig_type=std_logic lab=Q25}
C {lab_pin.sym} 830 -300 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -270 0 1 {name=l119 sig_type=std_logic lab=Q26}
C {lab_pin.sym} 870 -300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=MR27
L=15
W=0.42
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
C {lab_pin.sym} 1000 -330 0 1 {name=l121 sig_type=std_logic lab=Q26}
C {lab_pin.sym} 960 -300 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -270 0 1 {name=l123 sig_type=std_logic lab=Q27}
C {lab_pin.sym} 1000 -300 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -300 0 0 {name=MR28
L=15
W=0.42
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
C {lab_pin.sym} 1130 -330 0 1 {name=l125 sig_type=std_logic lab=Q27}
C {lab_pin.sym} 1090 -300 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -270 0 1 {name=l127 sig_type=std_logic lab=Q28}
C {lab_pin.sym} 1130 -300 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=MR29
L=15
W=0.42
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
C {lab_pin.sym} 1260 -330 0 1 {name=l129 sig_type=std_logic lab=Q28}
C {lab_pin.sym} 1220 -300 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -270 0 1 {name=l131 sig_type=std_logic lab=Q29}
C {lab_pin.sym} 1260 -300 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -300 0 0 {name=MR30
L=15
W=0.42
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
C {lab_pin.sym} 1390 -330 0 1 {name=l133 sig_type=std_logic lab=Q29}
C {lab_pin.sym} 1350 -300 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -270 0 1 {name=l135 sig_type=std_logic lab=Q30}
C {lab_pin.sym} 1390 -300 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MR31
L=15
W=0.42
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
C {lab_pin.sym} 220 -230 0 1 {name=l137 sig_type=std_logic lab=Q30}
C {lab_pin.sym} 180 -200 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l139 sig_type=std_logic lab=Q31}
C {lab_pin.sym} 220 -200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -200 0 0 {name=MR32
L=15
W=0.42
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
C {lab_pin.sym} 350 -230 0 1 {name=l141 sig_type=std_logic lab=Q31}
C {lab_pin.sym} 310 -200 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -170 0 1 {name=l143 sig_type=std_logic lab=Q32}
C {lab_pin.sym} 350 -200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MR33
L=15
W=0.42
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
C {lab_pin.sym} 480 -230 0 1 {name=l145 sig_type=std_logic lab=Q32}
C {lab_pin.sym} 440 -200 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -170 0 1 {name=l147 sig_type=std_logic lab=Q33}
C {lab_pin.sym} 480 -200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 -200 0 0 {name=MR34
L=15
W=0.42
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
C {lab_pin.sym} 610 -230 0 1 {name=l149 sig_type=std_logic lab=Q33}
C {lab_pin.sym} 570 -200 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -170 0 1 {name=l151 sig_type=std_logic lab=Q34}
C {lab_pin.sym} 610 -200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MR35
L=15
W=0.42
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
C {lab_pin.sym} 740 -230 0 1 {name=l153 sig_type=std_logic lab=Q34}
C {lab_pin.sym} 700 -200 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -170 0 1 {name=l155 sig_type=std_logic lab=Q35}
C {lab_pin.sym} 740 -200 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -200 0 0 {name=MR36
L=15
W=0.42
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
C {lab_pin.sym} 870 -230 0 1 {name=l157 sig_type=std_logic lab=Q35}
C {lab_pin.sym} 830 -200 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -170 0 1 {name=l159 sig_type=std_logic lab=Q36}
C {lab_pin.sym} 870 -200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=MR37
L=15
W=0.42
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
C {lab_pin.sym} 1000 -230 0 1 {name=l161 sig_type=std_logic lab=Q36}
C {lab_pin.sym} 960 -200 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -170 0 1 {name=l163 sig_type=std_logic lab=Q37}
C {lab_pin.sym} 1000 -200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -200 0 0 {name=MR38
L=15
W=0.42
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
C {lab_pin.sym} 1130 -230 0 1 {name=l165 sig_type=std_logic lab=Q37}
C {lab_pin.sym} 1090 -200 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -170 0 1 {name=l167 sig_type=std_logic lab=Q38}
C {lab_pin.sym} 1130 -200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=MR39
L=15
W=0.42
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
C {lab_pin.sym} 1260 -230 0 1 {name=l169 sig_type=std_logic lab=Q38}
C {lab_pin.sym} 1220 -200 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -170 0 1 {name=l171 sig_type=std_logic lab=Q39}
C {lab_pin.sym} 1260 -200 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -200 0 0 {name=MR40
L=15
W=0.42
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
C {lab_pin.sym} 1390 -230 0 1 {name=l173 sig_type=std_logic lab=Q39}
C {lab_pin.sym} 1350 -200 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -170 0 1 {name=l175 sig_type=std_logic lab=Q40}
C {lab_pin.sym} 1390 -200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MR41
L=15
W=0.42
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
C {lab_pin.sym} 220 -130 0 1 {name=l177 sig_type=std_logic lab=Q40}
C {lab_pin.sym} 180 -100 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l179 sig_type=std_logic lab=Q41}
C {lab_pin.sym} 220 -100 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 -100 0 0 {name=MR42
L=15
W=0.42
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
C {lab_pin.sym} 350 -130 0 1 {name=l181 sig_type=std_logic lab=Q41}
C {lab_pin.sym} 310 -100 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -70 0 1 {name=l183 sig_type=std_logic lab=Q42}
C {lab_pin.sym} 350 -100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=MR43
L=15
W=0.42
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
C {lab_pin.sym} 480 -130 0 1 {name=l185 sig_type=std_logic lab=Q42}
C {lab_pin.sym} 440 -100 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -70 0 1 {name=l187 sig_type=std_logic lab=Q43}
C {lab_pin.sym} 480 -100 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 -100 0 0 {name=MR44
L=15
W=0.42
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
C {lab_pin.sym} 610 -130 0 1 {name=l189 sig_type=std_logic lab=Q43}
C {lab_pin.sym} 570 -100 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 -70 0 1 {name=l191 sig_type=std_logic lab=Q44}
C {lab_pin.sym} 610 -100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=MR45
L=15
W=0.42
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
C {lab_pin.sym} 740 -130 0 1 {name=l193 sig_type=std_logic lab=Q44}
C {lab_pin.sym} 700 -100 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -70 0 1 {name=l195 sig_type=std_logic lab=Q45}
C {lab_pin.sym} 740 -100 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=MR46
L=15
W=0.42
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
C {lab_pin.sym} 870 -130 0 1 {name=l197 sig_type=std_logic lab=Q45}
C {lab_pin.sym} 830 -100 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -70 0 1 {name=l199 sig_type=std_logic lab=Q46}
C {lab_pin.sym} 870 -100 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=MR47
L=15
W=0.42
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
C {lab_pin.sym} 1000 -130 0 1 {name=l201 sig_type=std_logic lab=Q46}
C {lab_pin.sym} 960 -100 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -70 0 1 {name=l203 sig_type=std_logic lab=Q47}
C {lab_pin.sym} 1000 -100 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 -100 0 0 {name=MR48
L=15
W=0.42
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
C {lab_pin.sym} 1130 -130 0 1 {name=l205 sig_type=std_logic lab=Q47}
C {lab_pin.sym} 1090 -100 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -70 0 1 {name=l207 sig_type=std_logic lab=Q48}
C {lab_pin.sym} 1130 -100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=MR49
L=15
W=0.42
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
C {lab_pin.sym} 1260 -130 0 1 {name=l209 sig_type=std_logic lab=Q48}
C {lab_pin.sym} 1220 -100 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -70 0 1 {name=l211 sig_type=std_logic lab=Q49}
C {lab_pin.sym} 1260 -100 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -100 0 0 {name=MR50
L=15
W=0.42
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
C {lab_pin.sym} 1390 -130 0 1 {name=l213 sig_type=std_logic lab=Q49}
C {lab_pin.sym} 1350 -100 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -70 0 1 {name=l215 sig_type=std_logic lab=Q50}
C {lab_pin.sym} 1390 -100 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MR51
L=15
W=0.42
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
C {lab_pin.sym} 220 -30 0 1 {name=l217 sig_type=std_logic lab=Q50}
C {lab_pin.sym} 180 0 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l219 sig_type=std_logic lab=Q51}
C {lab_pin.sym} 220 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 330 0 0 0 {name=MR52
L=15
W=0.42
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
C {lab_pin.sym} 350 -30 0 1 {name=l221 sig_type=std_logic lab=Q51}
C {lab_pin.sym} 310 0 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 30 0 1 {name=l223 sig_type=std_logic lab=Q52}
C {lab_pin.sym} 350 0 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MR53
L=15
W=0.42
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
C {lab_pin.sym} 480 -30 0 1 {name=l225 sig_type=std_logic lab=Q52}
C {lab_pin.sym} 440 0 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 30 0 1 {name=l227 sig_type=std_logic lab=Q53}
C {lab_pin.sym} 480 0 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 590 0 0 0 {name=MR54
L=15
W=0.42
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
C {lab_pin.sym} 610 -30 0 1 {name=l229 sig_type=std_logic lab=Q53}
C {lab_pin.sym} 570 0 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 610 30 0 1 {name=l231 sig_type=std_logic lab=Q54}
C {lab_pin.sym} 610 0 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MR55
L=15
W=0.42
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
C {lab_pin.sym} 740 -30 0 1 {name=l233 sig_type=std_logic lab=Q54}
C {lab_pin.sym} 700 0 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 30 0 1 {name=l235 sig_type=std_logic lab=Q55}
C {lab_pin.sym} 740 0 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MR56
L=15
W=0.42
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
C {lab_pin.sym} 870 -30 0 1 {name=l237 sig_type=std_logic lab=Q55}
C {lab_pin.sym} 830 0 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 30 0 1 {name=l239 sig_type=std_logic lab=Q56}
C {lab_pin.sym} 870 0 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MR57
L=15
W=0.42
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
C {lab_pin.sym} 1000 -30 0 1 {name=l241 sig_type=std_logic lab=Q56}
C {lab_pin.sym} 960 0 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 1 {name=l243 sig_type=std_logic lab=Q57}
C {lab_pin.sym} 1000 0 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 0 0 0 {name=MR58
L=15
W=0.42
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
C {lab_pin.sym} 1130 -30 0 1 {name=l245 sig_type=std_logic lab=Q57}
C {lab_pin.sym} 1090 0 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 30 0 1 {name=l247 sig_type=std_logic lab=Q58}
C {lab_pin.sym} 1130 0 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MR59
L=15
W=0.42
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
C {lab_pin.sym} 1260 -30 0 1 {name=l249 sig_type=std_logic lab=Q58}
C {lab_pin.sym} 1220 0 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 30 0 1 {name=l251 sig_type=std_logic lab=Q59}
C {lab_pin.sym} 1260 0 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1370 0 0 0 {name=MR60
L=15
W=0.42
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
C {lab_pin.sym} 1390 -30 0 1 {name=l253 sig_type=std_logic lab=Q59}
C {lab_pin.sym} 1350 0 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 30 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1390 0 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {sink: 60 x 0.42/15 in series, gates on VDD, 900 um of channel;
45 nA at 0.5 V on S at tt, so the sense copy overcomes it
near 0.16 uA of unit current. L = 15 because the kit gives
0.42/20 a negative pclm at ss} 200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -780 0 0 {name=MD
L=1
W=1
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
C {lab_pin.sym} 720 -810 0 1 {name=l257 sig_type=std_logic lab=T}
C {lab_pin.sym} 680 -780 0 0 {name=l258 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -750 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -780 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {detector: trips T near 0.5 V on S} 760 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MK1
L=15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -1030 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -1000 0 0 {name=l262 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -970 0 1 {name=l263 sig_type=std_logic lab=K1}
C {lab_pin.sym} 720 -1000 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {pull-up: gated by S, holds T high while the sink wins,
off once released; L = 15 as for the sink} 760 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -890 0 0 {name=MK2
L=15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -920 0 1 {name=l265 sig_type=std_logic lab=K1}
C {lab_pin.sym} 680 -890 0 0 {name=l266 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -860 0 1 {name=l267 sig_type=std_logic lab=T}
C {lab_pin.sym} 720 -890 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -780 0 0 {name=MPD
L=8
W=0.42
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
C {lab_pin.sym} 1320 -810 0 1 {name=l269 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1280 -780 0 0 {name=l270 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 -750 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -780 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {pull-down: about 6 uA on;
long L keeps the off-current at pA} 1360 -760 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 670 0 1 {name=l273 sig_type=std_logic lab=S}
C {lab_pin.sym} 200 730 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 350 700 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 350 670 0 1 {name=l275 sig_type=std_logic lab=T}
C {lab_pin.sym} 350 730 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 500 700 0 0 {name=CW3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 670 0 1 {name=l277 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 500 730 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {wire loads} 200 770 0 0 0.25 0.25 {}
