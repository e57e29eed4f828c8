v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path stovik_core.sym]]/../spice/stovik_core.spice])"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IREF dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=RANGE dir=in}
B 5 77.5 37.5 82.5 42.5 {name=EN dir=in}
B 5 -82.5 -182.5 -77.5 -177.5 {name=U0 dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=U1 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=U2 dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=U3 dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=U4 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=U5 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=U6 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=U7 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=U8 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=U9 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=U10 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=U11 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=U12 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=U13 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=U14 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=B0 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=B1 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=B2 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=B3 dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {U0} -75 -185 0 0 0.15 0.15 {}
T {U1} -75 -165 0 0 0.15 0.15 {}
T {U2} -75 -145 0 0 0.15 0.15 {}
T {U3} -75 -125 0 0 0.15 0.15 {}
T {U4} -75 -105 0 0 0.15 0.15 {}
T {U5} -75 -85 0 0 0.15 0.15 {}
T {U6} -75 -65 0 0 0.15 0.15 {}
T {U7} -75 -45 0 0 0.15 0.15 {}
T {U8} -75 -25 0 0 0.15 0.15 {}
T {U9} -75 -5 0 0 0.15 0.15 {}
T {U10} -75 15 0 0 0.15 0.15 {}
T {U11} -75 35 0 0 0.15 0.15 {}
T {U12} -75 55 0 0 0.15 0.15 {}
T {U13} -75 75 0 0 0.15 0.15 {}
T {U14} -75 95 0 0 0.15 0.15 {}
T {B0} -75 115 0 0 0.15 0.15 {}
T {B1} -75 135 0 0 0.15 0.15 {}
T {B2} -75 155 0 0 0.15 0.15 {}
T {B3} -75 175 0 0 0.15 0.15 {}
T {IOUT} 75 -25 0 1 0.15 0.15 {}
T {IREF} 75 -5 0 1 0.15 0.15 {}
T {RANGE} 75 15 0 1 0.15 0.15 {}
T {EN} 75 35 0 1 0.15 0.15 {}
T {VDD} -10 -195 0 0 0.15 0.15 {}
T {VSS} -10 185 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -80 -220 0 0 0.2 0.2 {}
