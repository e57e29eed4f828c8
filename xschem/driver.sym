v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=SW dir=out}
B 5 57.5 17.5 62.5 22.5 {name=SWB dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VSWH dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSWL dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=EN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
T {weight=@weight} -40 15 0 0 0.15 0.15 {}
T {EN} -55 -47 0 0 0.15 0.15 {}
