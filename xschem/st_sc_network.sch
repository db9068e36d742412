v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
st_sc_network.sch  Sampling, integrating and reset network of the integrator
----------------------------------------------------------------------} -40 -1400 0 0 0.3 0.3 {}
C {ipin.sym} 0 -2400 0 0 {name=p1 lab=VEL}
C {ipin.sym} 0 -2360 0 0 {name=p2 lab=VER}
C {iopin.sym} 0 -2320 0 0 {name=p3 lab=VSS}
C {iopin.sym} 0 -2280 0 0 {name=p4 lab=SUMP}
C {iopin.sym} 0 -2240 0 0 {name=p5 lab=SUMN}
C {ipin.sym} 0 -2200 0 0 {name=p6 lab=OUTP}
C {ipin.sym} 0 -2160 0 0 {name=p7 lab=OUTN}
C {opin.sym} 0 -2120 0 0 {name=p8 lab=INTP}
C {opin.sym} 0 -2080 0 0 {name=p9 lab=INTN}
C {ipin.sym} 0 -2040 0 0 {name=p10 lab=D_L}
C {ipin.sym} 0 -2000 0 0 {name=p11 lab=D_R}
C {ipin.sym} 0 -1960 0 0 {name=p12 lab=B_L}
C {ipin.sym} 0 -1920 0 0 {name=p13 lab=B_S}
C {ipin.sym} 0 -1880 0 0 {name=p14 lab=T_L}
C {ipin.sym} 0 -1840 0 0 {name=p15 lab=T_R}
C {ipin.sym} 0 -1800 0 0 {name=p16 lab=UG}
C {ipin.sym} 0 -1760 0 0 {name=p17 lab=INT}
C {ipin.sym} 0 -1720 0 0 {name=p18 lab=RST}
C {ipin.sym} 0 -1680 0 0 {name=p19 lab=INTB}
T {P half: top plates on SUMP} 300 -2050 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1800 0 0 {name=CDP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -1830 0 1 {name=l1 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 300 -1770 0 1 {name=l2 sig_type=std_logic lab=DP}
T {dV_BE group: 16 separate
250 fF units} 260 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -1800 0 0 {name=CDP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -1830 0 1 {name=l3 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 420 -1770 0 1 {name=l4 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -1800 0 0 {name=CDP3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -1830 0 1 {name=l5 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 540 -1770 0 1 {name=l6 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -1800 0 0 {name=CDP4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -1830 0 1 {name=l7 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 660 -1770 0 1 {name=l8 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -1800 0 0 {name=CDP5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -1830 0 1 {name=l9 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 780 -1770 0 1 {name=l10 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1800 0 0 {name=CDP6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -1830 0 1 {name=l11 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 900 -1770 0 1 {name=l12 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -1800 0 0 {name=CDP7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -1830 0 1 {name=l13 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1020 -1770 0 1 {name=l14 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1800 0 0 {name=CDP8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -1830 0 1 {name=l15 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1140 -1770 0 1 {name=l16 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -1800 0 0 {name=CDP9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -1830 0 1 {name=l17 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1260 -1770 0 1 {name=l18 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -1800 0 0 {name=CDP10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -1830 0 1 {name=l19 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1380 -1770 0 1 {name=l20 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1800 0 0 {name=CDP11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -1830 0 1 {name=l21 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1500 -1770 0 1 {name=l22 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -1800 0 0 {name=CDP12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -1830 0 1 {name=l23 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1620 -1770 0 1 {name=l24 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -1800 0 0 {name=CDP13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -1830 0 1 {name=l25 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1740 -1770 0 1 {name=l26 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -1800 0 0 {name=CDP14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -1830 0 1 {name=l27 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1860 -1770 0 1 {name=l28 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -1800 0 0 {name=CDP15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 -1830 0 1 {name=l29 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1980 -1770 0 1 {name=l30 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1800 0 0 {name=CDP16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1830 0 1 {name=l31 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2100 -1770 0 1 {name=l32 sig_type=std_logic lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -1800 0 0 {name=CBP model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2220 -1830 0 1 {name=l33 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2220 -1770 0 1 {name=l34 sig_type=std_logic lab=BP}
T {V_BE unit} 2180 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -1800 0 0 {name=CTP model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 -1830 0 1 {name=l35 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2340 -1770 0 1 {name=l36 sig_type=std_logic lab=TP}
T {trim unit} 2300 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1800 0 0 {name=CIP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -1830 0 1 {name=l37 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2700 -1770 0 1 {name=l38 sig_type=std_logic lab=INTN}
T {C_INT: 8 units, 2 pF} 2660 -1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -1800 0 0 {name=CIP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2820 -1830 0 1 {name=l39 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2820 -1770 0 1 {name=l40 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -1800 0 0 {name=CIP3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 -1830 0 1 {name=l41 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2940 -1770 0 1 {name=l42 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -1800 0 0 {name=CIP4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3060 -1830 0 1 {name=l43 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3060 -1770 0 1 {name=l44 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 -1800 0 0 {name=CIP5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3180 -1830 0 1 {name=l45 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3180 -1770 0 1 {name=l46 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -1800 0 0 {name=CIP6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -1830 0 1 {name=l47 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3300 -1770 0 1 {name=l48 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -1800 0 0 {name=CIP7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 -1830 0 1 {name=l49 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3420 -1770 0 1 {name=l50 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 -1800 0 0 {name=CIP8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3540 -1830 0 1 {name=l51 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3540 -1770 0 1 {name=l52 sig_type=std_logic lab=INTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1550 0 0 {name=MDPL
W=4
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
C {lab_pin.sym} 420 -1580 0 1 {name=l53 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 -1550 0 0 {name=l54 sig_type=std_logic lab=D_L}
C {lab_pin.sym} 420 -1520 0 1 {name=l55 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 420 -1550 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {bottom plate: 19 kOhm at 0.85 V,
ss, -40 C, 1.60 V} 340 -1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -1550 0 0 {name=MDPR
W=4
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
C {lab_pin.sym} 670 -1580 0 1 {name=l57 sig_type=std_logic lab=DP}
C {lab_pin.sym} 630 -1550 0 0 {name=l58 sig_type=std_logic lab=D_R}
C {lab_pin.sym} 670 -1520 0 1 {name=l59 sig_type=std_logic lab=VER}
C {lab_pin.sym} 670 -1550 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1550 0 0 {name=MBPL1
W=4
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
C {lab_pin.sym} 920 -1580 0 1 {name=l61 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 880 -1550 0 0 {name=l62 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 920 -1520 0 1 {name=l63 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 920 -1550 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -1550 0 0 {name=MBPS
W=1
L=0.5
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
C {lab_pin.sym} 1170 -1580 0 1 {name=l65 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1130 -1550 0 0 {name=l66 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 1170 -1520 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 -1550 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {to VSS: regular V_t, 22 pA open
at ff, 125 C, 0.42 V, 2 kOhm closed} 1090 -1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1550 0 0 {name=MTPL
W=4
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
C {lab_pin.sym} 1420 -1580 0 1 {name=l69 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1380 -1550 0 0 {name=l70 sig_type=std_logic lab=T_L}
C {lab_pin.sym} 1420 -1520 0 1 {name=l71 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 1420 -1550 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -1550 0 0 {name=MTPR
W=4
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
C {lab_pin.sym} 1670 -1580 0 1 {name=l73 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1630 -1550 0 0 {name=l74 sig_type=std_logic lab=T_R}
C {lab_pin.sym} 1670 -1520 0 1 {name=l75 sig_type=std_logic lab=VER}
C {lab_pin.sym} 1670 -1550 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -1550 0 0 {name=MUGP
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
C {lab_pin.sym} 2020 -1580 0 1 {name=l77 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1980 -1550 0 0 {name=l78 sig_type=std_logic lab=UG}
C {lab_pin.sym} 2020 -1520 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2020 -1550 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {unity gain in PHI1} 1940 -1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -1550 0 0 {name=MINTP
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
C {lab_pin.sym} 2270 -1580 0 1 {name=l81 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 2230 -1550 0 0 {name=l82 sig_type=std_logic lab=INT}
C {lab_pin.sym} 2270 -1520 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2270 -1550 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {C_INT to output in PHI2: narrow,
its charge lands on C_INT;
46 kOhm at 0.8 V at ss} 2190 -1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -1550 0 0 {name=MRSTP
W=2
L=0.5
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
C {lab_pin.sym} 2520 -1580 0 1 {name=l85 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 2480 -1550 0 0 {name=l86 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2520 -1520 0 1 {name=l87 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2520 -1550 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {reset shorts C_INT; L=0.5 because
its leakage across C_INT at ff, 125 C
discharged the state by 0.04 % a cycle} 2440 -1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 -1550 0 0 {name=MDINTP
W=0.5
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
C {lab_pin.sym} 2770 -1580 0 1 {name=l205 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 2730 -1550 0 0 {name=l206 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 2770 -1520 0 1 {name=l207 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 2770 -1550 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {INT dummy: takes back the state-
dependent part of the INT charge;
0.5 um balanced tt against ss and ff} 2690 -1505 0 0 0.2 0.2 {}
T {N half: top plates on SUMN} 300 -1250 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1000 0 0 {name=CDN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -1030 0 1 {name=l89 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 300 -970 0 1 {name=l90 sig_type=std_logic lab=DN}
T {dV_BE group: 16 separate
250 fF units} 260 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -1000 0 0 {name=CDN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l91 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 420 -970 0 1 {name=l92 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -1000 0 0 {name=CDN3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -1030 0 1 {name=l93 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 540 -970 0 1 {name=l94 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -1000 0 0 {name=CDN4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=l95 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 660 -970 0 1 {name=l96 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -1000 0 0 {name=CDN5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -1030 0 1 {name=l97 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 780 -970 0 1 {name=l98 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1000 0 0 {name=CDN6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -1030 0 1 {name=l99 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 900 -970 0 1 {name=l100 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -1000 0 0 {name=CDN7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l101 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1020 -970 0 1 {name=l102 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1000 0 0 {name=CDN8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -1030 0 1 {name=l103 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1140 -970 0 1 {name=l104 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -1000 0 0 {name=CDN9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -1030 0 1 {name=l105 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1260 -970 0 1 {name=l106 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -1000 0 0 {name=CDN10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -1030 0 1 {name=l107 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1380 -970 0 1 {name=l108 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -1000 0 0 {name=CDN11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -1030 0 1 {name=l109 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1500 -970 0 1 {name=l110 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -1000 0 0 {name=CDN12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l111 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1620 -970 0 1 {name=l112 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -1000 0 0 {name=CDN13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -1030 0 1 {name=l113 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1740 -970 0 1 {name=l114 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -1000 0 0 {name=CDN14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -1030 0 1 {name=l115 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1860 -970 0 1 {name=l116 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -1000 0 0 {name=CDN15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 -1030 0 1 {name=l117 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1980 -970 0 1 {name=l118 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -1000 0 0 {name=CDN16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1030 0 1 {name=l119 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2100 -970 0 1 {name=l120 sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -1000 0 0 {name=CBN model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 1 {name=l121 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2220 -970 0 1 {name=l122 sig_type=std_logic lab=BN}
T {V_BE unit} 2180 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -1000 0 0 {name=CTN model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 -1030 0 1 {name=l123 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2340 -970 0 1 {name=l124 sig_type=std_logic lab=TN}
T {trim unit} 2300 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1000 0 0 {name=CIN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -1030 0 1 {name=l125 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2700 -970 0 1 {name=l126 sig_type=std_logic lab=INTP}
T {C_INT: 8 units, 2 pF} 2660 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -1000 0 0 {name=CIN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2820 -1030 0 1 {name=l127 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2820 -970 0 1 {name=l128 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 -1000 0 0 {name=CIN3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 -1030 0 1 {name=l129 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2940 -970 0 1 {name=l130 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -1000 0 0 {name=CIN4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3060 -1030 0 1 {name=l131 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3060 -970 0 1 {name=l132 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 -1000 0 0 {name=CIN5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3180 -1030 0 1 {name=l133 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3180 -970 0 1 {name=l134 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -1000 0 0 {name=CIN6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -1030 0 1 {name=l135 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3300 -970 0 1 {name=l136 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -1000 0 0 {name=CIN7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 -1030 0 1 {name=l137 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3420 -970 0 1 {name=l138 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 -1000 0 0 {name=CIN8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 3540 -1030 0 1 {name=l139 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3540 -970 0 1 {name=l140 sig_type=std_logic lab=INTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -750 0 0 {name=MDNL
W=4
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
C {lab_pin.sym} 420 -780 0 1 {name=l141 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -750 0 0 {name=l142 sig_type=std_logic lab=D_L}
C {lab_pin.sym} 420 -720 0 1 {name=l143 sig_type=std_logic lab=VER}
C {lab_pin.sym} 420 -750 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {bottom plate: 19 kOhm at 0.85 V,
ss, -40 C, 1.60 V} 340 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -750 0 0 {name=MDNR
W=4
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
C {lab_pin.sym} 670 -780 0 1 {name=l145 sig_type=std_logic lab=DN}
C {lab_pin.sym} 630 -750 0 0 {name=l146 sig_type=std_logic lab=D_R}
C {lab_pin.sym} 670 -720 0 1 {name=l147 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 670 -750 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -750 0 0 {name=MBNL
W=1
L=0.5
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
C {lab_pin.sym} 920 -780 0 1 {name=l149 sig_type=std_logic lab=BN}
C {lab_pin.sym} 880 -750 0 0 {name=l150 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 920 -720 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -750 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {to VSS: regular V_t, 22 pA open
at ff, 125 C, 0.42 V, 2 kOhm closed} 840 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 -750 0 0 {name=MBNS1
W=4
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
C {lab_pin.sym} 1170 -780 0 1 {name=l153 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1130 -750 0 0 {name=l154 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 1170 -720 0 1 {name=l155 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 1170 -750 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -750 0 0 {name=MTNL
W=4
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
C {lab_pin.sym} 1420 -780 0 1 {name=l157 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1380 -750 0 0 {name=l158 sig_type=std_logic lab=T_L}
C {lab_pin.sym} 1420 -720 0 1 {name=l159 sig_type=std_logic lab=VER}
C {lab_pin.sym} 1420 -750 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -750 0 0 {name=MTNR
W=4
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
C {lab_pin.sym} 1670 -780 0 1 {name=l161 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1630 -750 0 0 {name=l162 sig_type=std_logic lab=T_R}
C {lab_pin.sym} 1670 -720 0 1 {name=l163 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 1670 -750 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -750 0 0 {name=MUGN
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
C {lab_pin.sym} 2020 -780 0 1 {name=l165 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1980 -750 0 0 {name=l166 sig_type=std_logic lab=UG}
C {lab_pin.sym} 2020 -720 0 1 {name=l167 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2020 -750 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {unity gain in PHI1} 1940 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -750 0 0 {name=MINTN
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
C {lab_pin.sym} 2270 -780 0 1 {name=l169 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 2230 -750 0 0 {name=l170 sig_type=std_logic lab=INT}
C {lab_pin.sym} 2270 -720 0 1 {name=l171 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2270 -750 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {C_INT to output in PHI2: narrow,
its charge lands on C_INT;
46 kOhm at 0.8 V at ss} 2190 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -750 0 0 {name=MRSTN
W=2
L=0.5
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
C {lab_pin.sym} 2520 -780 0 1 {name=l173 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 2480 -750 0 0 {name=l174 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2520 -720 0 1 {name=l175 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2520 -750 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {reset shorts C_INT; L=0.5
against leakage} 2440 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2750 -750 0 0 {name=MDINTN
W=0.5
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
C {lab_pin.sym} 2770 -780 0 1 {name=l209 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 2730 -750 0 0 {name=l210 sig_type=std_logic lab=INTB}
C {lab_pin.sym} 2770 -720 0 1 {name=l211 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 2770 -750 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {matches MDINTP} 2690 -705 0 0 0.2 0.2 {}
T {Front-end reservoirs} 2000 -450 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=CRL1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l197 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 2000 -270 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {0.5 pF on each of VEL and VER: the V_BE
unit's dip is 190 mV at tt and 243 mV at ss
against 423 and 529 mV without; 1.8 pF
doubled the settling error of bs = 0 cycles} 1960 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -300 0 0 {name=CRL2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l199 sig_type=std_logic lab=VEL}
C {lab_pin.sym} 2120 -270 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=CRR1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -330 0 1 {name=l201 sig_type=std_logic lab=VER}
C {lab_pin.sym} 2300 -270 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -300 0 0 {name=CRR2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l203 sig_type=std_logic lab=VER}
C {lab_pin.sym} 2420 -270 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1380 0 0 {name=MBPL2
W=4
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
C {lab_pin.sym} 920 -1410 0 1 {name=l197 sig_type=std_logic lab=BP}
C {lab_pin.sym} 880 -1380 0 0 {name=l198 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 920 -1350 0 1 {name=l199 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 920 -1380 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -1380 0 0 {name=MBPH
W=0.42
L=1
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
C {lab_pin.sym} 1170 -1410 0 1 {name=l201 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 1130 -1380 0 0 {name=l202 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 1170 -1350 0 1 {name=l203 sig_type=std_logic lab=XBP}
C {lab_pin.sym} 1170 -1380 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {V_BE unit on VEL: two switches in
series, 4.5 kOhm at 0.76 V, 37 kOhm
at 0.85 V, ss, -40 C, 1.60 V} 840 -1335 0 0 0.2 0.2 {}
T {holds XBP near B_S - V_t
while MBPL1 is open, so no open
switch on VEL has V_GS = 0 to VSS; L = 1 um
keeps its leakage from VEL at pA} 1090 -1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -580 0 0 {name=MBNS2
W=4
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
C {lab_pin.sym} 920 -610 0 1 {name=l205 sig_type=std_logic lab=BN}
C {lab_pin.sym} 880 -580 0 0 {name=l206 sig_type=std_logic lab=B_S}
C {lab_pin.sym} 920 -550 0 1 {name=l207 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 920 -580 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -580 0 0 {name=MBNH
W=0.42
L=1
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
C {lab_pin.sym} 1170 -610 0 1 {name=l209 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 1130 -580 0 0 {name=l210 sig_type=std_logic lab=B_L}
C {lab_pin.sym} 1170 -550 0 1 {name=l211 sig_type=std_logic lab=XBN}
C {lab_pin.sym} 1170 -580 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {V_BE unit on VEL: two switches in
series, 4.5 kOhm at 0.76 V, 37 kOhm
at 0.85 V, ss, -40 C, 1.60 V} 840 -535 0 0 0.2 0.2 {}
T {holds XBN near B_L - V_t
while MBNS1 is open, so no open
switch on VEL has V_GS = 0 to VSS; L = 1 um
keeps its leakage from VEL at pA} 1090 -535 0 0 0.2 0.2 {}
