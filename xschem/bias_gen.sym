v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RANGE dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VG dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VC dir=out}
B 5 77.5 27.5 82.5 32.5 {name=IBIAS dir=out}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BUS dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=IN dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=EN dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
T {IREF} -75 -27 0 0 0.15 0.15 {}
T {RANGE} -75 13 0 0 0.15 0.15 {}
T {VG} 55 -37 0 0 0.15 0.15 {}
T {VC} 55 -7 0 0 0.15 0.15 {}
T {IBIAS} 45 23 0 0 0.15 0.15 {}
T {BUS} -75 -57 0 0 0.15 0.15 {}
T {IN} -75 43 0 0 0.15 0.15 {}
T {VDD} -12 -55 0 0 0.15 0.15 {}
T {VSS} -12 42 0 0 0.15 0.15 {}
T {EN} 60 43 0 0 0.15 0.15 {}
