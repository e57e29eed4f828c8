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
B 5 -2.5 -42.5 2.5 -37.5 {name=TOP dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VG dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=VC dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
