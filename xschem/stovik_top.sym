v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path stovik_top.sym]]/../spice/stovik_top.spice])"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=D7 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=D6 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=D5 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D4 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D3 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=D2 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=D1 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=D0 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=CLK dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=RST_N dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDDD dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=VSSD dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IREF dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=RANGE dir=in}
B 5 77.5 37.5 82.5 42.5 {name=EN dir=in}
T {D7} -75 -95 0 0 0.15 0.15 {}
T {D6} -75 -75 0 0 0.15 0.15 {}
T {D5} -75 -55 0 0 0.15 0.15 {}
T {D4} -75 -35 0 0 0.15 0.15 {}
T {D3} -75 -15 0 0 0.15 0.15 {}
T {D2} -75 5 0 0 0.15 0.15 {}
T {D1} -75 25 0 0 0.15 0.15 {}
T {D0} -75 45 0 0 0.15 0.15 {}
T {CLK} -75 65 0 0 0.15 0.15 {}
T {RST_N} -75 85 0 0 0.15 0.15 {}
T {IOUT} 75 -25 0 1 0.15 0.15 {}
T {IREF} 75 -5 0 1 0.15 0.15 {}
T {RANGE} 75 15 0 1 0.15 0.15 {}
T {EN} 75 35 0 1 0.15 0.15 {}
T {VDDD} -30 -115 0 0 0.15 0.15 {}
T {VDD} 10 -115 0 0 0.15 0.15 {}
T {VSSD} -30 105 0 0 0.15 0.15 {}
T {VSS} 10 105 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
