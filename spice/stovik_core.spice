.subckt stovik_core IOUT IREF RANGE EN U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 B0 B1 B2 B3 VDD VSS

* ARRAY AND BIAS
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc VSS unit_array
xbias IREF RANGE vg vc ibias bus inner EN VDD VSS bias_gen
xhelper inner bus EN VDD VSS bias_helper
xswing ibias vswh vswl vcd EN VDD VSS swing_bias

* BINARY CELLS
xdrv0 B0 sw0 swb0 vswh vswl EN VDD VSS driver weight=1
xpair0 vs0 sw0 swb0 IOUT VDD vcd VSS steer_pair weight=1
xdrv1 B1 sw1 swb1 vswh vswl EN VDD VSS driver weight=2
xpair1 vs1 sw1 swb1 IOUT VDD vcd VSS steer_pair weight=2
xdrv2 B2 sw2 swb2 vswh vswl EN VDD VSS driver weight=4
xpair2 vs2 sw2 swb2 IOUT VDD vcd VSS steer_pair weight=4
xdrv3 B3 sw3 swb3 vswh vswl EN VDD VSS driver weight=8
xpair3 vs3 sw3 swb3 IOUT VDD vcd VSS steer_pair weight=8

* UNARY CELLS
xdrv4 U0 sw4 swb4 vswh vswl EN VDD VSS driver weight=16
xpair4 vs4 sw4 swb4 IOUT VDD vcd VSS steer_pair weight=16
xdrv5 U1 sw5 swb5 vswh vswl EN VDD VSS driver weight=16
xpair5 vs5 sw5 swb5 IOUT VDD vcd VSS steer_pair weight=16
xdrv6 U2 sw6 swb6 vswh vswl EN VDD VSS driver weight=16
xpair6 vs6 sw6 swb6 IOUT VDD vcd VSS steer_pair weight=16
xdrv7 U3 sw7 swb7 vswh vswl EN VDD VSS driver weight=16
xpair7 vs7 sw7 swb7 IOUT VDD vcd VSS steer_pair weight=16
xdrv8 U4 sw8 swb8 vswh vswl EN VDD VSS driver weight=16
xpair8 vs8 sw8 swb8 IOUT VDD vcd VSS steer_pair weight=16
xdrv9 U5 sw9 swb9 vswh vswl EN VDD VSS driver weight=16
xpair9 vs9 sw9 swb9 IOUT VDD vcd VSS steer_pair weight=16
xdrv10 U6 sw10 swb10 vswh vswl EN VDD VSS driver weight=16
xpair10 vs10 sw10 swb10 IOUT VDD vcd VSS steer_pair weight=16
xdrv11 U7 sw11 swb11 vswh vswl EN VDD VSS driver weight=16
xpair11 vs11 sw11 swb11 IOUT VDD vcd VSS steer_pair weight=16
xdrv12 U8 sw12 swb12 vswh vswl EN VDD VSS driver weight=16
xpair12 vs12 sw12 swb12 IOUT VDD vcd VSS steer_pair weight=16
xdrv13 U9 sw13 swb13 vswh vswl EN VDD VSS driver weight=16
xpair13 vs13 sw13 swb13 IOUT VDD vcd VSS steer_pair weight=16
xdrv14 U10 sw14 swb14 vswh vswl EN VDD VSS driver weight=16
xpair14 vs14 sw14 swb14 IOUT VDD vcd VSS steer_pair weight=16
xdrv15 U11 sw15 swb15 vswh vswl EN VDD VSS driver weight=16
xpair15 vs15 sw15 swb15 IOUT VDD vcd VSS steer_pair weight=16
xdrv16 U12 sw16 swb16 vswh vswl EN VDD VSS driver weight=16
xpair16 vs16 sw16 swb16 IOUT VDD vcd VSS steer_pair weight=16
xdrv17 U13 sw17 swb17 vswh vswl EN VDD VSS driver weight=16
xpair17 vs17 sw17 swb17 IOUT VDD vcd VSS steer_pair weight=16
xdrv18 U14 sw18 swb18 vswh vswl EN VDD VSS driver weight=16
xpair18 vs18 sw18 swb18 IOUT VDD vcd VSS steer_pair weight=16

* ESTIMATED WIRE LOADS
* From the floorplan in doc/floorplan.md at 0.1 fF/um of minimum-width metal with neighbours and
* 0.2 fF/um shielded. Inside the array, the cell nodes, VG and VC carry its extracted wiring.
cw_iout IOUT VSS 300f
cw_vswh vswh VSS 200f
cw_vcd vcd VSS 100f
cw_vg vg VSS 20f
cw_vc vc VSS 20f
cw_bus bus VSS 10f
cw_iref IREF VSS 10f
cw_in inner VSS 10f
* EN runs from its pin along the switch row to 19 drivers and the bias blocks, 450 um
cw_en EN VSS 45f
xw0 vs0 sw0 swb0 VSS cell_wires
xw1 vs1 sw1 swb1 VSS cell_wires
xw2 vs2 sw2 swb2 VSS cell_wires
xw3 vs3 sw3 swb3 VSS cell_wires
xw4 vs4 sw4 swb4 VSS cell_wires
xw5 vs5 sw5 swb5 VSS cell_wires
xw6 vs6 sw6 swb6 VSS cell_wires
xw7 vs7 sw7 swb7 VSS cell_wires
xw8 vs8 sw8 swb8 VSS cell_wires
xw9 vs9 sw9 swb9 VSS cell_wires
xw10 vs10 sw10 swb10 VSS cell_wires
xw11 vs11 sw11 swb11 VSS cell_wires
xw12 vs12 sw12 swb12 VSS cell_wires
xw13 vs13 sw13 swb13 VSS cell_wires
xw14 vs14 sw14 swb14 VSS cell_wires
xw15 vs15 sw15 swb15 VSS cell_wires
xw16 vs16 sw16 swb16 VSS cell_wires
xw17 vs17 sw17 swb17 VSS cell_wires
xw18 vs18 sw18 swb18 VSS cell_wires

.ends stovik_core

* Driver to pair, 30 um each for SW and SWB with the gate strap; array edge to pair, 20 um for VS
.subckt cell_wires VS SW SWB VSS
cw_sw SW VSS 3f
cw_swb SWB VSS 3f
cw_vs VS VSS 2f
.ends cell_wires
