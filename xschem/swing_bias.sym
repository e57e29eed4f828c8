v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=IBIAS dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=VSWH dir=out}
B 5 67.5 17.5 72.5 22.5 {name=VSWL dir=out}
B 5 67.5 37.5 72.5 42.5 {name=VCD dir=out}
B 5 -72.5 27.5 -67.5 32.5 {name=EN dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {EN} -65 23 0 0 0.15 0.15 {}
