v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_ota.sch  Folded-cascode integrator OTA
----------------------------------------------------------------------} -40 -1400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -1120 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -1080 0 0 {name=p4 lab=INN}
C {opin.sym} 0 -1040 0 0 {name=p5 lab=OUTP}
C {opin.sym} 0 -1000 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 -960 0 0 {name=p7 lab=CMC}
C {ipin.sym} 0 -920 0 0 {name=p8 lab=PGATE}
T {Unit current copy and bias} 300 -1300 0 0 0.35 0.35 {}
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
C {lab_pin.sym} 420 -570 0 1 {name=l3 sig_type=std_logic lab=NREF}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=MNB1
W=2.5
L=8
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
C {lab_pin.sym} 620 -630 0 1 {name=l17 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 620 -570 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {reference diode, 0.5 uA} 540 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=MNB2
W=1.25
L=8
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
C {lab_pin.sym} 820 -630 0 1 {name=l21 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 780 -600 0 0 {name=l22 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {1/2: 0.25 uA into MPB1} 740 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=MNB3
W=0.5
L=8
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
C {lab_pin.sym} 1020 -630 0 1 {name=l25 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 980 -600 0 0 {name=l26 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1020 -570 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {1/5: 0.1 uA into MPB2} 940 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=MPB1
W=2
L=2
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
C {lab_pin.sym} 820 -930 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -900 0 0 {name=l30 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 820 -870 0 1 {name=l31 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 820 -900 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS mirror unit, 0.25 uA} 740 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=MPB2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -900 0 0 {name=l34 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 1020 -870 0 1 {name=l35 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 1020 -900 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {long diode: leaves about 0.3 V
across the top sources} 940 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MPB3
W=2
L=2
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
C {lab_pin.sym} 1220 -930 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -900 0 0 {name=l38 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 1220 -870 0 1 {name=l39 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1220 -900 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {0.25 uA into MNB4} 1140 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=MNB4
W=3.6
L=6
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
C {lab_pin.sym} 1220 -630 0 1 {name=l41 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1180 -600 0 0 {name=l42 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1220 -570 0 1 {name=l43 sig_type=std_logic lab=VY}
C {lab_pin.sym} 1220 -600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {replica of MNC1 at its current density} 1140 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MNB5
W=0.42
L=10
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
C {lab_pin.sym} 1220 -430 0 1 {name=l45 sig_type=std_logic lab=VY}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {triode: VY, about 0.2 V at tt,
sets the folding nodes} 1140 -355 0 0 0.2 0.2 {}
T {Folded cascode} 1500 -1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1150 0 0 {name=MPT
W=28
L=2
nf=14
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
C {lab_pin.sym} 1920 -1180 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -1150 0 0 {name=l50 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 1920 -1120 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1920 -1150 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {tail: 14 units, 3.5 uA} 1840 -1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -950 0 0 {name=MP1
W=240
L=0.85
nf=24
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
C {lab_pin.sym} 1720 -980 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1680 -950 0 0 {name=l54 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1720 -920 0 1 {name=l55 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1720 -950 0 1 {name=l56 sig_type=std_logic lab=TAIL}
T {input pair near weak inversion for
headroom at ss, -40 C; well on TAIL;
25 uS at ss, L for gain at ff} 1640 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -950 0 0 {name=MP2
W=240
L=0.85
nf=24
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
C {lab_pin.sym} 2120 -980 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2080 -950 0 0 {name=l58 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2120 -920 0 1 {name=l59 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2120 -950 0 1 {name=l60 sig_type=std_logic lab=TAIL}
T {matches MP1} 2040 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1150 0 0 {name=MPS1
W=4
L=2
nf=2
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
C {lab_pin.sym} 1520 -1180 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -1150 0 0 {name=l62 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 1520 -1120 0 1 {name=l63 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1520 -1150 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {top source, 2 units, 0.5 uA} 1440 -1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1150 0 0 {name=MPS2
W=4
L=2
nf=2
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
C {lab_pin.sym} 2320 -1180 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -1150 0 0 {name=l66 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 2320 -1120 0 1 {name=l67 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2320 -1150 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {matches MPS1} 2240 -1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -950 0 0 {name=MPC1
W=4
L=2
nf=2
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
C {lab_pin.sym} 1520 -980 0 1 {name=l69 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1480 -950 0 0 {name=l70 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 1520 -920 0 1 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 -950 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {PMOS cascode} 1440 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -950 0 0 {name=MPC2
W=4
L=2
nf=2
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
C {lab_pin.sym} 2320 -980 0 1 {name=l73 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2280 -950 0 0 {name=l74 sig_type=std_logic lab=VP2}
C {lab_pin.sym} 2320 -920 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 -950 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {matches MPC1} 2240 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -750 0 0 {name=MNC1
W=6
L=6
nf=2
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
C {lab_pin.sym} 1520 -780 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 -750 0 0 {name=l78 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 1520 -720 0 1 {name=l79 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1520 -750 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {NMOS cascode, long for gain} 1440 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -750 0 0 {name=MNC2
W=6
L=6
nf=2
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
C {lab_pin.sym} 2320 -780 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2280 -750 0 0 {name=l82 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 2320 -720 0 1 {name=l83 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2320 -750 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {matches MNC1} 2240 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -550 0 0 {name=MNS1
W=8
L=4
nf=2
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
C {lab_pin.sym} 1520 -580 0 1 {name=l85 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1480 -550 0 0 {name=l86 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1520 -520 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -550 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {sink, 2.2 uA; gate is the CMFB control:
CMC up pulls the outputs down} 1440 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -550 0 0 {name=MNS2
W=8
L=4
nf=2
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
C {lab_pin.sym} 2320 -580 0 1 {name=l89 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2280 -550 0 0 {name=l90 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2320 -520 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -550 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches MNS1} 2240 -505 0 0 0.2 0.2 {}
T {OUTP - OUTN = +A (INP - INN)} 1500 -1350 0 0 0.3 0.3 {}
