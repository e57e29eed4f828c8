v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=BUS dir=out}
B 5 -62.5 22.5 -57.5 27.5 {name=EN dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {IN} -55 -7 0 0 0.15 0.15 {}
T {BUS} 35 -7 0 0 0.15 0.15 {}
T {VDD} -12 -35 0 0 0.15 0.15 {}
T {VSS} -12 22 0 0 0.15 0.15 {}
T {EN} -55 18 0 0 0.15 0.15 {}
