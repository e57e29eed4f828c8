v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSW, MSWB W=0.42 L=0.3 per finger, one finger per unit: every cell runs one unit's current density} -120 -140 0 0 0.25 0.25 {}
T {nfet_01v8_lvt, L=0.3: VSWH = VS + VGS lands at 0.84 to 0.95 V, which leaves the follower's current source 0.12 V of margin at ss, 1.62 V, 0 C, high range} -120 -110 0 0 0.25 0.25 {}
T {L=0.3, not 0.15: 70 mV less VSWH; not 0.5: 1.7 times the gate charge drawn from VSWH} -120 -80 0 0 0.25 0.25 {}
T {MCD lvt W=2 L=0.3 per finger, one finger per unit, in its own p-well with the body on DD: holds DD near VSWH, so the dump switch sees the same drain voltage as the output switch at IOUT = 0.9 V} -120 -50 0 0 0.25 0.25 {}
T {MCD width: 2 um, not 0.42, buys 40 mV of VCD headroom at ss, 1.62 V, 0 C, high range; body on DD buys 0.12 V more} -120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSW
W="'0.42*weight'"
L=0.3
nf=weight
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MSWB
W="'0.42*weight'"
L=0.3
nf=weight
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SW}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=DD}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=SWB}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=VS}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MCD
W="'2*weight'"
L=0.3
nf=weight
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
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=DD}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=DD}
C {iopin.sym} -200 80 0 0 {name=p1 lab=VS}
C {iopin.sym} -200 110 0 0 {name=p2 lab=SW}
C {iopin.sym} -200 140 0 0 {name=p3 lab=SWB}
C {iopin.sym} -200 170 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -200 200 0 0 {name=p5 lab=DUMP}
C {iopin.sym} -200 230 0 0 {name=p7 lab=VCD}
C {iopin.sym} -200 260 0 0 {name=p6 lab=VSS}
