.subckt stovik_top D7 D6 D5 D4 D3 D2 D1 D0 CLK RST_N VDDD VSSD VDD VSS IOUT IREF RANGE EN

* LOGIC
xlogic CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0
+ u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 VDDD VSSD stovik_logic

* CORE
xcore IOUT IREF RANGE EN u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 VDD VSS stovik_core

* ESTIMATED WIRE LOADS
* Each route from a cell flop to its driver is taken as 150 um of met2 at 0.13 fF/um.
cw_u0 u0 VSSD 20f
cw_u1 u1 VSSD 20f
cw_u2 u2 VSSD 20f
cw_u3 u3 VSSD 20f
cw_u4 u4 VSSD 20f
cw_u5 u5 VSSD 20f
cw_u6 u6 VSSD 20f
cw_u7 u7 VSSD 20f
cw_u8 u8 VSSD 20f
cw_u9 u9 VSSD 20f
cw_u10 u10 VSSD 20f
cw_u11 u11 VSSD 20f
cw_u12 u12 VSSD 20f
cw_u13 u13 VSSD 20f
cw_u14 u14 VSSD 20f
cw_b0 b0 VSSD 20f
cw_b1 b1 VSSD 20f
cw_b2 b2 VSSD 20f
cw_b3 b3 VSSD 20f

.ends stovik_top
