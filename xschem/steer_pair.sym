v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -2.5 47.5 2.5 52.5 {name=VS dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=SW dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=SWB dir=in}
B 5 -32.5 -52.5 -27.5 -47.5 {name=IOUT dir=inout}
B 5 27.5 -52.5 32.5 -47.5 {name=DUMP dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=VCD dir=in}
B 5 37.5 47.5 42.5 52.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {weight=@weight} -40 15 0 0 0.15 0.15 {}
