v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER} -40 -420 0 0 0.3 0.3 {}
T {M1, M2 minimum inverters: IN comes through 2 kOhm, so the input stays a few fF} -40 -380 0 0 0.2 0.2 {}
T {DELAY} 380 -420 0 0 0.3 0.3 {}
T {M3 to M6 L=0.6: two slow inverters per chain delay the falling output until the rising one is within a few mV of VSWH} 380 -380 0 0 0.2 0.2 {}
T {NOR A = NOR(IN, IN late): SW rises early, falls late} 1180 -460 0 0 0.2 0.2 {}
T {NOR B = NOR(INB, INB late): SWB rises early, falls late} 1580 -420 0 0 0.2 0.2 {}
T {OUTPUT STAGE, one finger per unit of weight} 1980 -420 0 0 0.3 0.3 {}
T {MUSW, MUSWB pfet_01v8_lvt L=0.35: 0.36 V overdrive at ss, 1.62 V, 0 C with the body on VDD, where a pfet_01v8 keeps 0.13 V even with its body on VSWH} 1980 -380 0 0 0.2 0.2 {}
T {Body on VDD, not VSWH: the well and the smaller channel charge stay off VSWH, a third less droop} 1980 -320 0 0 0.2 0.2 {}
T {MDSW, MDSWB source on VSWL at VSS, gate swings to VDD: about 0.8 V overdrive} 1980 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1P
W=0.84
L=0.15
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1N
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2P
W=0.84
L=0.15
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
C {lab_pin.sym} 220 -230 0 1 {name=l9 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -170 0 1 {name=l11 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2N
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
C {lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3P
W=0.42
L=0.6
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
C {lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3N
W=0.42
L=0.6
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
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=N3}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M4P
W=0.42
L=0.6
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
C {lab_pin.sym} 620 -230 0 1 {name=l25 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=N3}
C {lab_pin.sym} 620 -170 0 1 {name=l27 sig_type=std_logic lab=N4}
C {lab_pin.sym} 620 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4N
W=0.42
L=0.6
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
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=N4}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=N3}
C {lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5P
W=0.42
L=0.6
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
C {lab_pin.sym} 820 -230 0 1 {name=l33 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5N
W=0.42
L=0.6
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
C {lab_pin.sym} 820 -30 0 1 {name=l37 sig_type=std_logic lab=N5}
C {lab_pin.sym} 780 0 0 0 {name=l38 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M6P
W=0.42
L=0.6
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
C {lab_pin.sym} 1020 -230 0 1 {name=l41 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 980 -200 0 0 {name=l42 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6N
W=0.42
L=0.6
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
C {lab_pin.sym} 1020 -30 0 1 {name=l45 sig_type=std_logic lab=N6}
C {lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1020 30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MAP1
W=0.84
L=0.15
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
C {lab_pin.sym} 1220 -330 0 1 {name=l49 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1180 -300 0 0 {name=l50 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 -270 0 1 {name=l51 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1220 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MAP2
W=0.84
L=0.15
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
C {lab_pin.sym} 1220 -180 0 1 {name=l53 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1180 -150 0 0 {name=l54 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1220 -120 0 1 {name=l55 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MAN1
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
C {lab_pin.sym} 1220 -30 0 1 {name=l57 sig_type=std_logic lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MAN2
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
C {lab_pin.sym} 1420 -30 0 1 {name=l61 sig_type=std_logic lab=A}
C {lab_pin.sym} 1380 0 0 0 {name=l62 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1420 30 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MBP1
W=0.84
L=0.15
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
C {lab_pin.sym} 1620 -330 0 1 {name=l65 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 1580 -300 0 0 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 -270 0 1 {name=l67 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1620 -300 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MBP2
W=0.84
L=0.15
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
C {lab_pin.sym} 1620 -180 0 1 {name=l69 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1580 -150 0 0 {name=l70 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1620 -120 0 1 {name=l71 sig_type=std_logic lab=B}
C {lab_pin.sym} 1620 -150 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MBN1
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
C {lab_pin.sym} 1620 -30 0 1 {name=l73 sig_type=std_logic lab=B}
C {lab_pin.sym} 1580 0 0 0 {name=l74 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MBN2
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
C {lab_pin.sym} 1820 -30 0 1 {name=l77 sig_type=std_logic lab=B}
C {lab_pin.sym} 1780 0 0 0 {name=l78 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1820 30 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MUSW
W="'0.42*weight'"
L=0.35
nf=weight
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -230 0 1 {name=l81 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 -170 0 1 {name=l83 sig_type=std_logic lab=SW}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MDSW
W="'0.42*weight'"
L=0.15
nf=weight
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
C {lab_pin.sym} 2020 -30 0 1 {name=l85 sig_type=std_logic lab=SW}
C {lab_pin.sym} 1980 0 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 30 0 1 {name=l87 sig_type=std_logic lab=VSWL}
C {lab_pin.sym} 2020 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=MUSWB
W="'0.42*weight'"
L=0.35
nf=weight
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -230 0 1 {name=l89 sig_type=std_logic lab=VSWH}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 sig_type=std_logic lab=B}
C {lab_pin.sym} 2220 -170 0 1 {name=l91 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 2220 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDSWB
W="'0.42*weight'"
L=0.15
nf=weight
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
C {lab_pin.sym} 2220 -30 0 1 {name=l93 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 2180 0 0 0 {name=l94 sig_type=std_logic lab=B}
C {lab_pin.sym} 2220 30 0 1 {name=l95 sig_type=std_logic lab=VSWL}
C {lab_pin.sym} 2220 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 100 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 130 0 0 {name=p2 lab=SW}
C {iopin.sym} -200 160 0 0 {name=p3 lab=SWB}
C {iopin.sym} -200 190 0 0 {name=p4 lab=VSWH}
C {iopin.sym} -200 220 0 0 {name=p5 lab=VSWL}
C {iopin.sym} -200 250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 310 0 0 {name=p8 lab=EN}
T {POWER DOWN} -40 420 0 0 0.3 0.3 {}
T {Every static gate above runs from VDDE behind the header MEH; a pfet_01v8 at L=0.15 that is off leaks 21 nA at ff, 70 C, the header 5 pA} -40 460 0 0 0.2 0.2 {}
T {MENP hvt, MENN W=0.42 L=0.15: the local EN inverter; MENN leaks 6 pA at ff, 70 C with EN low} -40 490 0 0 0.2 0.2 {}
T {MEH hvt W=4 L=0.5: the gates' whole supply, so it is wide enough to keep the delay chains' timing} -40 520 0 0 0.2 0.2 {}
T {MSO, MSBO: hold SW and SWB at VSS while EN is low, since VDDE and VSWH both collapse and the outputs would float} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 700 0 0 {name=MENP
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
C {lab_pin.sym} 20 670 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 730 0 1 {name=l99 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 700 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MENN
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
C {lab_pin.sym} 20 820 0 1 {name=l101 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 850 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 880 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 700 0 0 {name=MEH
W=4
L=0.5
nf=2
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
C {lab_pin.sym} 320 670 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=l106 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 730 0 1 {name=l107 sig_type=std_logic lab=VDDE}
C {lab_pin.sym} 320 700 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=MSO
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
C {lab_pin.sym} 620 820 0 1 {name=l109 sig_type=std_logic lab=SW}
C {lab_pin.sym} 580 850 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 880 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 850 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MSBO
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
C {lab_pin.sym} 920 820 0 1 {name=l113 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 880 850 0 0 {name=l114 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 880 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 850 0 1 {name=l116 sig_type=std_logic lab=VSS}
