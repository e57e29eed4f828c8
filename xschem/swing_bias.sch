v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRRORS from IBIAS (8 units: 320 nA or 1.28 uA); the reference branches run at half IBIAS to save power} -60 -520 0 0 0.3 0.3 {}
T {MB0 to MBF nfet_01v8 W=1 L=2 fingers: 80 nA a finger at low range keeps 0.28 V of margin at NA} -60 -480 0 0 0.2 0.2 {}
T {MP0 to MP2 W=5, MP3 W=10, L=0.5: the density of the first cut's W=10 at IBIAS, so MP2 keeps 0.12 V of margin under NF at ss, 1.62 V, 0 C, high range} -60 -450 0 0 0.2 0.2 {}
T {CELL-NODE REFERENCE} 780 -520 0 0 0.3 0.3 {}
T {NA = VGS(MX) - VGS(MY): the lvt diode and the native follower move alike with corner, temperature and range, so NA stays at 0.34 to 0.42 V} 780 -480 0 0 0.2 0.2 {}
T {MX lvt W=7 L=0.5 at half IBIAS, MY native W=1 L=0.9 at half IBIAS (MBS sinks IBIAS, MR takes one share)} 780 -450 0 0 0.2 0.2 {}
T {REPLICA SWITCH AND FOLLOWER} 780 -400 0 0 0.3 0.3 {}
T {MR: four unit switch fingers at four unit currents, the cells' density, so NR - NA is a cell's VGS and VS follows NA} 780 -360 0 0 0.2 0.2 {}
T {MFR lvt W=5 L=0.5 at half IBIAS, MF 4 fingers of W=10 at 4 times IBIAS, the same density, so VSWH = NR; each in its own p-well (deep n-well) with the body on the source} 780 -330 0 0 0.2 0.2 {}
T {A native follower would fit too, but its diode keeps under 50 mV above saturation at ff, 70 C} 780 -300 0 0 0.2 0.2 {}
T {DUMP CASCODE GATE} 780 -260 0 0 0.3 0.3 {}
T {MCR: 16 dump cascode fingers (lvt W=2 L=0.3) at 8 unit currents, half the cells' density, body on its source; VCD = NC + VGS, so each pair's DD sits 10 to 35 mV below VSWH} 780 -220 0 0 0.2 0.2 {}
T {Half density: 25 mV more VCD headroom, and DD moves toward 0.9 V at the corners where VSWH is high} 780 -190 0 0 0.2 0.2 {}
T {MCV nfet_01v8 W=100 L=10 (about 8 pF): holds VCD while the cascode sources jump on an edge, since each dumping cell's node follows VCD through its switch} 780 -160 0 0 0.2 0.2 {}
T {MFC W=10 at IBIAS has MFR's density (own p-well), so NC = NR = VSWH; MBC sinks its share and MCR's} 780 -130 0 0 0.2 0.2 {}
T {Keep MCR off VSWH: VCD kicks 40 to 75 mV on a full-scale edge and recovers in 0.5 us, and through MCR it dragged VSWH and every cell node with it} 780 -100 0 0 0.2 0.2 {}
T {DECOUPLING AND LOW RAIL} 1580 -160 0 0 0.3 0.3 {}
T {MC nfet_01v8 W=3000 L=6, 18000 um2 (about 135 pF): a full-scale edge draws up to 0.3 pC from VSWH before the falling outputs return part of it, so the rail droops under 3 mV} 1580 -120 0 0 0.2 0.2 {}
T {CM 14 MIM of 30 x 46.5 um over MC (about 40 pF, met3 to met4), all the VSS plate holds: the drawn row draws more charge from VSWH on a full-scale edge, and CM adds to VSWH with no area} 1580 -90 0 0 0.2 0.2 {}
T {MC L=6 keeps its channel time constant under 1 ns, so it answers within the edge} 1580 -60 0 0 0.2 0.2 {}
T {MCF W=100 L=5 on NF: holds the follower gate while VSWH droops, so MF sees the whole droop as extra gate drive} 1580 -30 0 0 0.2 0.2 {}
T {RS metal strap: VSWL sits at VSS, so the pull-downs keep the whole VDD of overdrive} 1580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB0
W=4
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1
W=2
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBS
W=4
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MBF
W=16
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -270 0 1 {name=l23 sig_type=std_logic lab=NX}
C {lab_pin.sym} 220 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -270 0 1 {name=l27 sig_type=std_logic lab=NF}
C {lab_pin.sym} 420 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MX
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l29 sig_type=std_logic lab=NX}
C {lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=NX}
C {lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 0 0 0 {name=MY
W=1
L=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l33 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1020 30 0 1 {name=l35 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MR
W=1.68
L=0.3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=MFR
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -180 0 1 {name=l41 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1220 -120 0 1 {name=l43 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1220 -150 0 1 {name=l44 sig_type=std_logic lab=NR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -150 0 0 {name=MF
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -180 0 1 {name=l45 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1380 -150 0 0 {name=l46 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1420 -120 0 1 {name=l47 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1420 -150 0 1 {name=l48 sig_type=std_logic lab=VSWH}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MC
W=3000
L=6
nf=300
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MCF
W=100
L=5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l56 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1820 230 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 2000 0 0 0 {name=RS
W=2
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l53 sig_type=std_logic lab=VSWL}
C {lab_pin.sym} 2000 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l60 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 -270 0 1 {name=l61 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 620 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MCR
W=32
L=0.3
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l63 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 1420 30 0 1 {name=l65 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1420 0 0 1 {name=l66 sig_type=std_logic lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MCV
W=100
L=10
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l68 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 2020 230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MFC
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -180 0 1 {name=l71 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 1580 -150 0 0 {name=l72 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1620 -120 0 1 {name=l73 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1620 -150 0 1 {name=l74 sig_type=std_logic lab=NC}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MBC
W=8
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l75 sig_type=std_logic lab=NC}
C {lab_pin.sym} 780 400 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 430 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -200 430 0 0 {name=p2 lab=VSWH}
C {iopin.sym} -200 460 0 0 {name=p3 lab=VSWL}
C {iopin.sym} -200 490 0 0 {name=p6 lab=VCD}
C {iopin.sym} -200 520 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 550 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 580 0 0 {name=p7 lab=EN}
T {POWER DOWN} -60 700 0 0 0.3 0.3 {}
T {MHF hvt W=20 L=0.5: cuts the drains of MY, MF and MFC, since the native MY conducts at VGS = 0 and the lvt MF leaks 1.6 nA there at ff, 70 C; drops about 10 mV at 14 uA} -60 740 0 0 0.2 0.2 {}
T {MPU hvt: PB to VDD, so MP0 to MP3 sit at VSG = 0 (7 pA each at ff, 70 C)} -60 770 0 0 0.2 0.2 {}
T {MDH, MDF, MDC: VSWH, NF and VCD to VSS, so the rails and the dump cascodes are off and the wake starts from zero} -60 800 0 0 0.2 0.2 {}
T {MENP, MENN: the local EN inverter} -60 830 0 0 0.2 0.2 {}
T {DEN 0.66 x 0.66 um: antenna diode on EN, whose met2 track runs the block's width. It sits at VDD or 0 V in reverse} -60 860 0 0 0.2 0.2 {}
T {DEN takes area and perim in um2 and um, as Magic extracts them, not the symbol's default scale of 1e12} -60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=MENP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l81 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1000 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MENN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1120 0 1 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 1150 0 0 {name=l84 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1180 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1000 0 0 {name=MHF
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 1030 0 1 {name=l89 sig_type=std_logic lab=VDDF}
C {lab_pin.sym} 320 1000 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1000 0 0 {name=MPU
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l92 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 1030 0 1 {name=l93 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 1000 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=MDH
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1120 0 1 {name=l95 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 880 1150 0 0 {name=l96 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 1180 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=MDF
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1120 0 1 {name=l99 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1180 1150 0 0 {name=l100 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1180 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1150 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=MDC
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1120 0 1 {name=l103 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 1480 1150 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 1180 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1150 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 450 0 0 {name=CM
model=cap_mim_m3_1
W=30
L=46.5
MF=14
spiceprefix=X
}
C {lab_pin.sym} 1600 420 0 1 {name=l107 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1600 480 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 300 1150 0 0 {name=DEN
model=diode_pw2nd_05v5
area=0.4356
perim=2.64
spiceprefix=X
}
C {lab_pin.sym} 300 1120 0 1 {name=l200 sig_type=std_logic lab=EN}
C {lab_pin.sym} 300 1180 0 1 {name=l201 sig_type=std_logic lab=VSS}
