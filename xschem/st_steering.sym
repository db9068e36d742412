v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD dir=inout}
L 4 -120 -90 -100 -90 {}
T {VDD} -95 -94 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VSS dir=inout}
L 4 -120 -70 -100 -70 {}
T {VSS} -95 -74 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PHI1 dir=in}
L 4 -120 -50 -100 -50 {}
T {PHI1} -95 -54 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PHI2 dir=in}
L 4 -120 -30 -100 -30 {}
T {PHI2} -95 -34 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=PHI1D dir=in}
L 4 -120 -10 -100 -10 {}
T {PHI1D} -95 -14 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=PHI2D dir=in}
L 4 -120 10 -100 10 {}
T {PHI2D} -95 6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=BS dir=in}
L 4 -120 30 -100 30 {}
T {BS} -95 26 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=INT_RST dir=in}
L 4 -120 50 -100 50 {}
T {INT_RST} -95 46 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TRIM_EN dir=in}
L 4 -120 70 -100 70 {}
T {TRIM_EN} -95 66 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM_NEG dir=in}
L 4 -120 90 -100 90 {}
T {TRIM_NEG} -95 86 0 0 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=D_L dir=out}
L 4 100 -90 120 -90 {}
T {D_L} 95 -94 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=D_R dir=out}
L 4 100 -70 120 -70 {}
T {D_R} 95 -74 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=B_L dir=out}
L 4 100 -50 120 -50 {}
T {B_L} 95 -54 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=B_S dir=out}
L 4 100 -30 120 -30 {}
T {B_S} 95 -34 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=T_L dir=out}
L 4 100 -10 120 -10 {}
T {T_L} 95 -14 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=T_R dir=out}
L 4 100 10 120 10 {}
T {T_R} 95 6 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=UG dir=out}
L 4 100 30 120 30 {}
T {UG} 95 26 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=INT dir=out}
L 4 100 50 120 50 {}
T {INT} 95 46 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=RST dir=out}
L 4 100 70 120 70 {}
T {RST} 95 66 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=INTB dir=out}
L 4 100 90 120 90 {}
T {INTB} 95 86 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.2 0.2 {}
