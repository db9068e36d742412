v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_comparator.sch  StrongARM comparator with clearable SR latch
----------------------------------------------------------------------} -40 -1120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -820 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -780 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -740 0 0 {name=p5 lab=STROBE}
C {ipin.sym} 0 -700 0 0 {name=p6 lab=CLR}
C {opin.sym} 0 -660 0 0 {name=p7 lab=Q}
C {opin.sym} 0 -620 0 0 {name=p8 lab=QB}
T {StrongARM latch} 300 -1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MPX1
W=0.5
L=0.25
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
C {lab_pin.sym} 420 -930 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -900 0 0 {name=l2 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 420 -870 0 1 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge XP, small:
9.8 us to restore} 340 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MPO1
W=0.5
L=0.25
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
C {lab_pin.sym} 620 -930 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -900 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 620 -870 0 1 {name=l7 sig_type=std_logic lab=ON}
C {lab_pin.sym} 620 -900 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {precharge ON} 540 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MC1
W=1
L=0.25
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
C {lab_pin.sym} 820 -930 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -900 0 0 {name=l10 sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 -870 0 1 {name=l11 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 -900 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pull-up pair, L=0.25 because
L=0.15 leaks at ff, 125 C} 740 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MC2
W=1
L=0.25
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
C {lab_pin.sym} 1020 -930 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -900 0 0 {name=l14 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 -870 0 1 {name=l15 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 -900 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches MC1} 940 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPO2
W=0.5
L=0.25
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
C {lab_pin.sym} 1220 -930 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -900 0 0 {name=l18 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1220 -870 0 1 {name=l19 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1220 -900 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {precharge OP} 1140 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MPX2
W=0.5
L=0.25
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
C {lab_pin.sym} 1420 -930 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -900 0 0 {name=l22 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1420 -870 0 1 {name=l23 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1420 -900 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {precharge XN, as MPX1} 1340 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MC3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l25 sig_type=std_logic lab=ON}
C {lab_pin.sym} 780 -700 0 0 {name=l26 sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 -670 0 1 {name=l27 sig_type=std_logic lab=XP}
C {lab_pin.sym} 820 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {pull-down pair, W=1:
regenerates in ns at ss} 740 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MC4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l29 sig_type=std_logic lab=OP}
C {lab_pin.sym} 980 -700 0 0 {name=l30 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 -670 0 1 {name=l31 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 -700 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches MC3} 940 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -500 0 0 {name=MIP
W=6
L=0.35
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
C {lab_pin.sym} 820 -530 0 1 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 780 -500 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -470 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 -500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {input, lvt: decides in 42 ns at 0.5 V common mode
(ss, -40 C, 1.6 V); W.L = 2.1 um2 for offset} 740 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -500 0 0 {name=MIN
W=6
L=0.35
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
C {lab_pin.sym} 1020 -530 0 1 {name=l37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 980 -500 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 -470 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {separate instance, matched to MIP} 940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MT
W=2
L=0.15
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
C {lab_pin.sym} 920 -330 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 -300 0 0 {name=l42 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 920 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {tail switch, no bias:
2/0.15 holds TAIL near VSS} 840 -255 0 0 0.2 0.2 {}
T {equal inverters on ON and OP keep the latch load symmetric} 300 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MBS1
W=0.84
L=0.25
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
C {lab_pin.sym} 420 -130 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l58 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 -70 0 1 {name=l59 sig_type=std_logic lab=SET}
C {lab_pin.sym} 420 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {SET = !ON} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MBS2
W=0.42
L=0.15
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
C {lab_pin.sym} 420 70 0 1 {name=l61 sig_type=std_logic lab=SET}
C {lab_pin.sym} 380 100 0 0 {name=l62 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -100 0 0 {name=MBR1
W=0.84
L=0.25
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
C {lab_pin.sym} 570 -130 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -100 0 0 {name=l66 sig_type=std_logic lab=OP}
C {lab_pin.sym} 570 -70 0 1 {name=l67 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 570 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {RESET = !OP} 490 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MBR2
W=0.42
L=0.15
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
C {lab_pin.sym} 570 70 0 1 {name=l69 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 530 100 0 0 {name=l70 sig_type=std_logic lab=OP}
C {lab_pin.sym} 570 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {SR latch, CLR wins over a decision} 700 -260 0 0 0.35 0.35 {}
T {PMOS at L=0.25 for leakage} 700 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=MLC1
W=0.84
L=0.25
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
C {lab_pin.sym} 770 -130 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -100 0 0 {name=l74 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 770 -70 0 1 {name=l75 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 770 -100 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {CLR inverter} 690 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MLC2
W=0.42
L=0.15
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
C {lab_pin.sym} 770 70 0 1 {name=l77 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 730 100 0 0 {name=l78 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 770 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {output inverters} 1700 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MOQ1
W=1.3
L=0.25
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
C {lab_pin.sym} 1720 -130 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l130 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1720 -70 0 1 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1720 -100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {1.3/0.65: drives BS
into st_steering} 1640 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MOQ2
W=0.65
L=0.15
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
C {lab_pin.sym} 1720 70 0 1 {name=l133 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1680 100 0 0 {name=l134 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1720 130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -100 0 0 {name=MOQ3
W=1.3
L=0.25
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
C {lab_pin.sym} 1870 -130 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1830 -100 0 0 {name=l138 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1870 -70 0 1 {name=l139 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1870 -100 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {same load on QI as on QBI} 1790 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 100 0 0 {name=MOQ4
W=0.65
L=0.15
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
C {lab_pin.sym} 1870 70 0 1 {name=l141 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1830 100 0 0 {name=l142 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1870 130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {set and reset pass only while STROBE is high} 900 520 0 0 0.35 0.35 {}
T {SN = !(STROBE & SET & CLRB)} 900 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 650 0 0 {name=MSN1
W=0.84
L=0.25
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
C {lab_pin.sym} 970 620 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 650 0 0 {name=l302 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 970 680 0 1 {name=l303 sig_type=std_logic lab=SN}
C {lab_pin.sym} 970 650 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 650 0 0 {name=MSN2
W=0.84
L=0.25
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
C {lab_pin.sym} 1120 620 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 650 0 0 {name=l306 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1120 680 0 1 {name=l307 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 650 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 650 0 0 {name=MSN3
W=0.84
L=0.25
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
C {lab_pin.sym} 1270 620 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 650 0 0 {name=l310 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1270 680 0 1 {name=l311 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1270 650 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 800 0 0 {name=MSN4
W=0.42
L=0.15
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
C {lab_pin.sym} 970 770 0 1 {name=l313 sig_type=std_logic lab=SN}
C {lab_pin.sym} 930 800 0 0 {name=l314 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 970 830 0 1 {name=l315 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 970 800 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 950 0 0 {name=MSN5
W=0.42
L=0.15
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
C {lab_pin.sym} 970 920 0 1 {name=l317 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 930 950 0 0 {name=l318 sig_type=std_logic lab=SET}
C {lab_pin.sym} 970 980 0 1 {name=l319 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 970 950 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 1100 0 0 {name=MSN6
W=0.42
L=0.15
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
C {lab_pin.sym} 970 1070 0 1 {name=l321 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 930 1100 0 0 {name=l322 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 970 1130 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 1100 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {nothing that reaches ON and OP between
strobes can move the latch} 890 1145 0 0 0.2 0.2 {}
T {RN = !(STROBE & RESET & CLRB)} 1400 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 650 0 0 {name=MRN1
W=0.84
L=0.25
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
C {lab_pin.sym} 1470 620 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1430 650 0 0 {name=l326 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1470 680 0 1 {name=l327 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1470 650 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MRN2
W=0.84
L=0.25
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
C {lab_pin.sym} 1620 620 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 650 0 0 {name=l330 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1620 680 0 1 {name=l331 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1620 650 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 650 0 0 {name=MRN3
W=0.84
L=0.25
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
C {lab_pin.sym} 1770 620 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 650 0 0 {name=l334 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1770 680 0 1 {name=l335 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1770 650 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 800 0 0 {name=MRN4
W=0.42
L=0.15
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
C {lab_pin.sym} 1470 770 0 1 {name=l337 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1430 800 0 0 {name=l338 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1470 830 0 1 {name=l339 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 1470 800 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 950 0 0 {name=MRN5
W=0.42
L=0.15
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
C {lab_pin.sym} 1470 920 0 1 {name=l341 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 1430 950 0 0 {name=l342 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1470 980 0 1 {name=l343 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 1470 950 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1100 0 0 {name=MRN6
W=0.42
L=0.15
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
C {lab_pin.sym} 1470 1070 0 1 {name=l345 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 1430 1100 0 0 {name=l346 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1470 1130 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 1100 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {matches SN} 1390 1145 0 0 0.2 0.2 {}
T {QI = !(SN & QBI)} 900 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -100 0 0 {name=MLA1
W=1.5
L=0.25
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
C {lab_pin.sym} 970 -130 0 1 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -100 0 0 {name=l350 sig_type=std_logic lab=SN}
C {lab_pin.sym} 970 -70 0 1 {name=l351 sig_type=std_logic lab=QI}
C {lab_pin.sym} 970 -100 0 1 {name=l352 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MLA2
W=1.5
L=0.25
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
C {lab_pin.sym} 1120 -130 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l354 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1120 -70 0 1 {name=l355 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1120 -100 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=MLA3
W=0.84
L=0.15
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
C {lab_pin.sym} 970 70 0 1 {name=l357 sig_type=std_logic lab=QI}
C {lab_pin.sym} 930 100 0 0 {name=l358 sig_type=std_logic lab=SN}
C {lab_pin.sym} 970 130 0 1 {name=l359 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 970 100 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 250 0 0 {name=MLA4
W=0.84
L=0.15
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
C {lab_pin.sym} 970 220 0 1 {name=l361 sig_type=std_logic lab=SA1}
C {lab_pin.sym} 930 250 0 0 {name=l362 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 970 280 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 250 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {each high node is held by one pfet and
the stacks are nfets, because the pfet
threshold is near 1.16 V at ss, -40 C, 1.60 V} 890 295 0 0 0.2 0.2 {}
T {QBI = !(RN & QI & CLRB)} 1300 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -100 0 0 {name=MLB1
W=1.5
L=0.25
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
C {lab_pin.sym} 1370 -130 0 1 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1330 -100 0 0 {name=l366 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1370 -70 0 1 {name=l367 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1370 -100 0 1 {name=l368 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MLB2
W=1.5
L=0.25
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
C {lab_pin.sym} 1520 -130 0 1 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l370 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1520 -70 0 1 {name=l371 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1520 -100 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 50 0 0 {name=MLB3
W=1.5
L=0.25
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
C {lab_pin.sym} 1370 20 0 1 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1330 50 0 0 {name=l374 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1370 80 0 1 {name=l375 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1370 50 0 1 {name=l376 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MLB4
W=0.84
L=0.15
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
C {lab_pin.sym} 1520 70 0 1 {name=l377 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1480 100 0 0 {name=l378 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1520 130 0 1 {name=l379 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1520 100 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MLB5
W=0.84
L=0.15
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
C {lab_pin.sym} 1520 220 0 1 {name=l381 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1480 250 0 0 {name=l382 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1520 280 0 1 {name=l383 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1520 250 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MLB6
W=0.84
L=0.15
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
C {lab_pin.sym} 1520 370 0 1 {name=l385 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1480 400 0 0 {name=l386 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1520 430 0 1 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {CLR forces QBI high and holds SN and RN high} 1290 445 0 0 0.2 0.2 {}
