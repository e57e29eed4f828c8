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

* WIRE LOADS BETWEEN BLOCKS
* The runs that no leaf holds, as drawn by layout/stovik_core.tcl: each net's capacitance in the
* assembled core's extraction less that of its leaves (doc/core_layout.md), rounded up. Each
* block's own wiring is in its extraction.
cw_iout IOUT VSS 10f
cw_vswh vswh VSS 260f
cw_vswl vswl VSS 10f
cw_vcd vcd VSS 25f
cw_vg vg VSS 60f
cw_vc vc VSS 75f
cw_ibias ibias VSS 50f
cw_bus bus VSS 2f
cw_iref IREF VSS 3f
cw_in inner VSS 1f
cw_en EN VSS 105f
cw_vs0 vs0 VSS 14f
cw_vs1 vs1 VSS 14f
cw_vs2 vs2 VSS 14f
cw_vs3 vs3 VSS 14f
cw_vs4 vs4 VSS 14f
cw_vs5 vs5 VSS 14f
cw_vs6 vs6 VSS 14f
cw_vs7 vs7 VSS 14f
cw_vs8 vs8 VSS 14f
cw_vs9 vs9 VSS 14f
cw_vs10 vs10 VSS 14f
cw_vs11 vs11 VSS 14f
cw_vs12 vs12 VSS 14f
cw_vs13 vs13 VSS 14f
cw_vs14 vs14 VSS 14f
cw_vs15 vs15 VSS 14f
cw_vs16 vs16 VSS 14f
cw_vs17 vs17 VSS 14f
cw_vs18 vs18 VSS 14f

.ends stovik_core
