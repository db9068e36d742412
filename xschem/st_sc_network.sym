v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 120 100 120 {}
L 4 -100 -100 -100 120 {}
L 4 100 -100 100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VEL dir=in}
L 4 -120 -80 -100 -80 {}
T {VEL} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VER dir=in}
L 4 -120 -60 -100 -60 {}
T {VER} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SUMP dir=inout}
L 4 -120 -20 -100 -20 {}
T {SUMP} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SUMN dir=inout}
L 4 -120 0 -100 0 {}
T {SUMN} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=OUTP dir=in}
L 4 -120 20 -100 20 {}
T {OUTP} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=OUTN dir=in}
L 4 -120 40 -100 40 {}
T {OUTN} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INTP dir=out}
L 4 -120 60 -100 60 {}
T {INTP} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=INTN dir=out}
L 4 -120 80 -100 80 {}
T {INTN} -95 76 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=D_L dir=in}
L 4 120 -80 100 -80 {}
T {D_L} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=D_R dir=in}
L 4 120 -60 100 -60 {}
T {D_R} 95 -64 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=B_L dir=in}
L 4 120 -40 100 -40 {}
T {B_L} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=B_S dir=in}
L 4 120 -20 100 -20 {}
T {B_S} 95 -24 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=T_L dir=in}
L 4 120 0 100 0 {}
T {T_L} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=T_R dir=in}
L 4 120 20 100 20 {}
T {T_R} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=UG dir=in}
L 4 120 40 100 40 {}
T {UG} 95 36 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=INT dir=in}
L 4 120 60 100 60 {}
T {INT} 95 56 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=RST dir=in}
L 4 120 80 100 80 {}
T {RST} 95 76 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=INTB dir=in}
L 4 120 100 100 100 {}
T {INTB} 95 96 0 1 0.2 0.2 {}
T {@symname} -60 -125 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
