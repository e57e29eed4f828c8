.subckt stovik_core IOUT IREF RANGE EN U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 B0 B1 B2 B3 VDD VSS

* ARRAY AND BIAS
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc VSS unit_array
xbias IREF RANGE vg vc ibias bus inner EN VDD VSS bias_gen
xhelper inner bus EN VDD VSS bias_helper
xswing ibias vswh vswl vcd EN VDD VSS swing_bias

* SWITCH ROW
* The 19 drivers and their steering pairs, each pair beside the end of its cell's VS track
xrow vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18
+ B0 B1 B2 B3 U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 IOUT vswh vswl vcd EN VDD VSS switch_row

* ESTIMATED WIRE LOADS
* Top-level runs between the drawn blocks, at 0.1 fF/um of minimum-width metal with neighbours and
* 0.2 fF/um shielded (doc/floorplan.md). Each block's own wiring is in its extraction.
* IOUT, from the switch row's foot to the pin
cw_iout IOUT VSS 20f
* VSWH, VSWL and VCD, from swing_bias to the switch row's foot, 250 um
cw_vswh vswh VSS 50f
cw_vcd vcd VSS 50f
* VG and VC, from bias_gen across the array's VSS bar to its straps, 100 um shielded
cw_vg vg VSS 20f
cw_vc vc VSS 20f
cw_bus bus VSS 10f
cw_iref IREF VSS 10f
cw_in inner VSS 10f
* EN, from its pin to the switch row's foot and the bias blocks, 300 um
cw_en EN VSS 30f
* VS of each cell, from its strap at the array's edge to its pair over the VSS mesh on met5, 50 um
cw_vs0 vs0 VSS 5f
cw_vs1 vs1 VSS 5f
cw_vs2 vs2 VSS 5f
cw_vs3 vs3 VSS 5f
cw_vs4 vs4 VSS 5f
cw_vs5 vs5 VSS 5f
cw_vs6 vs6 VSS 5f
cw_vs7 vs7 VSS 5f
cw_vs8 vs8 VSS 5f
cw_vs9 vs9 VSS 5f
cw_vs10 vs10 VSS 5f
cw_vs11 vs11 VSS 5f
cw_vs12 vs12 VSS 5f
cw_vs13 vs13 VSS 5f
cw_vs14 vs14 VSS 5f
cw_vs15 vs15 VSS 5f
cw_vs16 vs16 VSS 5f
cw_vs17 vs17 VSS 5f
cw_vs18 vs18 VSS 5f

.ends stovik_core
