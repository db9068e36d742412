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
W=0.7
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
C {lab_pin.sym} 220 -970 0 1 {name=l4 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 180 -1000 0 0 {name=l5 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -1030 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -1000 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {sense: a unit stack at W = 0.7 um, about
0.19 of the unit current at the release} 260 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -890 0 0 {name=MS2
L=20
W=0.7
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
C {lab_pin.sym} 220 -860 0 1 {name=l8 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 180 -890 0 0 {name=l9 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -920 0 1 {name=l10 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 220 -890 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -780 0 0 {name=MS3
L=20
W=0.7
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
C {lab_pin.sym} 220 -750 0 1 {name=l12 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 180 -780 0 0 {name=l13 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -810 0 1 {name=l14 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 220 -780 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -670 0 0 {name=MS4
L=20
W=0.7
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
C {lab_pin.sym} 220 -640 0 1 {name=l16 sig_type=std_logic lab=S}
C {lab_pin.sym} 180 -670 0 0 {name=l17 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -700 0 1 {name=l18 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 220 -670 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -480 0 0 {name=R1
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 -510 0 0 {name=l59 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 -450 0 0 {name=l60 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 200 -480 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -370 0 0 {name=R2
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 -400 0 0 {name=l62 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 220 -340 0 0 {name=l63 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 200 -370 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -260 0 0 {name=R3
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 -290 0 0 {name=l65 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 220 -230 0 0 {name=l66 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 200 -260 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -150 0 0 {name=R4
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 220 -180 0 0 {name=l68 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 220 -120 0 0 {name=l69 sig_type=std_logic lab=RS4}
C {lab_pin.sym} 200 -150 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 330 -480 0 0 {name=R5
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 330 -510 0 0 {name=l71 sig_type=std_logic lab=RS4}
C {lab_pin.sym} 330 -450 0 0 {name=l72 sig_type=std_logic lab=RS5}
C {lab_pin.sym} 310 -480 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 330 -370 0 0 {name=R6
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 330 -400 0 0 {name=l74 sig_type=std_logic lab=RS5}
C {lab_pin.sym} 330 -340 0 0 {name=l75 sig_type=std_logic lab=RS6}
C {lab_pin.sym} 310 -370 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 330 -260 0 0 {name=R7
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 330 -290 0 0 {name=l77 sig_type=std_logic lab=RS6}
C {lab_pin.sym} 330 -230 0 0 {name=l78 sig_type=std_logic lab=RS7}
C {lab_pin.sym} 310 -260 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 330 -150 0 0 {name=R8
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 330 -180 0 0 {name=l80 sig_type=std_logic lab=RS7}
C {lab_pin.sym} 330 -120 0 0 {name=l81 sig_type=std_logic lab=RS8}
C {lab_pin.sym} 310 -150 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -480 0 0 {name=R9
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 440 -510 0 0 {name=l83 sig_type=std_logic lab=RS8}
C {lab_pin.sym} 440 -450 0 0 {name=l84 sig_type=std_logic lab=RS9}
C {lab_pin.sym} 420 -480 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -370 0 0 {name=R10
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 440 -400 0 0 {name=l86 sig_type=std_logic lab=RS9}
C {lab_pin.sym} 440 -340 0 0 {name=l87 sig_type=std_logic lab=RS10}
C {lab_pin.sym} 420 -370 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -260 0 0 {name=R11
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 440 -290 0 0 {name=l89 sig_type=std_logic lab=RS10}
C {lab_pin.sym} 440 -230 0 0 {name=l90 sig_type=std_logic lab=RS11}
C {lab_pin.sym} 420 -260 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -150 0 0 {name=R12
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 440 -180 0 0 {name=l92 sig_type=std_logic lab=RS11}
C {lab_pin.sym} 440 -120 0 0 {name=l93 sig_type=std_logic lab=RS12}
C {lab_pin.sym} 420 -150 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -480 0 0 {name=R13
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 550 -510 0 0 {name=l95 sig_type=std_logic lab=RS12}
C {lab_pin.sym} 550 -450 0 0 {name=l96 sig_type=std_logic lab=RS13}
C {lab_pin.sym} 530 -480 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -370 0 0 {name=R14
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 550 -400 0 0 {name=l98 sig_type=std_logic lab=RS13}
C {lab_pin.sym} 550 -340 0 0 {name=l99 sig_type=std_logic lab=RS14}
C {lab_pin.sym} 530 -370 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -260 0 0 {name=R15
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 550 -290 0 0 {name=l101 sig_type=std_logic lab=RS14}
C {lab_pin.sym} 550 -230 0 0 {name=l102 sig_type=std_logic lab=RS15}
C {lab_pin.sym} 530 -260 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -150 0 0 {name=R16
L=900
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 550 -180 0 0 {name=l104 sig_type=std_logic lab=RS15}
C {lab_pin.sym} 550 -120 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 -150 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {RS: 16 x 0.9 MOhm; release where the sense current x RS
reaches VGS(MD), at about 0.18 to 0.2 uA of unit current} 180 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MD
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
C {lab_pin.sym} 720 -330 0 1 {name=l29 sig_type=std_logic lab=T}
C {lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -270 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {detector: VGS near 0.55 V at the release} 760 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MK1
L=20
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
C {lab_pin.sym} 720 -970 0 1 {name=l33 sig_type=std_logic lab=K1}
C {lab_pin.sym} 680 -1000 0 0 {name=l34 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -1030 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {pull-up: gated by S, holds T high with no loop current, off once released} 760 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -890 0 0 {name=MK2
L=20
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
C {lab_pin.sym} 720 -860 0 1 {name=l37 sig_type=std_logic lab=T}
C {lab_pin.sym} 680 -890 0 0 {name=l38 sig_type=std_logic lab=S}
C {lab_pin.sym} 720 -920 0 1 {name=l39 sig_type=std_logic lab=K1}
C {lab_pin.sym} 720 -890 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MPD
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
C {lab_pin.sym} 1120 -330 0 1 {name=l49 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 sig_type=std_logic lab=T}
C {lab_pin.sym} 1120 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {pull-down: about 6 uA on; long L keeps the off-current at pA} 1160 -280 0 0 0.2 0.2 {}
C {capa.sym} 200 100 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 70 0 1 {name=l53 sig_type=std_logic lab=S}
C {lab_pin.sym} 200 130 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 350 100 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 350 70 0 1 {name=l55 sig_type=std_logic lab=T}
C {lab_pin.sym} 350 130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 500 100 0 0 {name=CW3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 70 0 1 {name=l57 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 500 130 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {wire loads} 200 170 0 0 0.25 0.25 {}
