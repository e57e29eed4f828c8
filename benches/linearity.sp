Stovik linearity: cell currents of unit_array biased by bias_gen, each read through its own steering pair at 0.9 V
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p

* BIAS AND ARRAY
xbias iref range vg vc ibias bus inner en vdd 0 bias_gen
xhelper inner bus en vdd 0 bias_helper
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc 0 unit_array

* SWITCH RAILS AND DUMP CASCODE GATE
xswing ibias vswh vswl vcd en vdd 0 swing_bias

* PAIRS, ON
xpair0 vs0 vswh vswl iout0 vdd vcd 0 steer_pair weight=1
xpair1 vs1 vswh vswl iout1 vdd vcd 0 steer_pair weight=2
xpair2 vs2 vswh vswl iout2 vdd vcd 0 steer_pair weight=4
xpair3 vs3 vswh vswl iout3 vdd vcd 0 steer_pair weight=8
xpair4 vs4 vswh vswl iout4 vdd vcd 0 steer_pair weight=16
xpair5 vs5 vswh vswl iout5 vdd vcd 0 steer_pair weight=16
xpair6 vs6 vswh vswl iout6 vdd vcd 0 steer_pair weight=16
xpair7 vs7 vswh vswl iout7 vdd vcd 0 steer_pair weight=16
xpair8 vs8 vswh vswl iout8 vdd vcd 0 steer_pair weight=16
xpair9 vs9 vswh vswl iout9 vdd vcd 0 steer_pair weight=16
xpair10 vs10 vswh vswl iout10 vdd vcd 0 steer_pair weight=16
xpair11 vs11 vswh vswl iout11 vdd vcd 0 steer_pair weight=16
xpair12 vs12 vswh vswl iout12 vdd vcd 0 steer_pair weight=16
xpair13 vs13 vswh vswl iout13 vdd vcd 0 steer_pair weight=16
xpair14 vs14 vswh vswl iout14 vdd vcd 0 steer_pair weight=16
xpair15 vs15 vswh vswl iout15 vdd vcd 0 steer_pair weight=16
xpair16 vs16 vswh vswl iout16 vdd vcd 0 steer_pair weight=16
xpair17 vs17 vswh vswl iout17 vdd vcd 0 steer_pair weight=16
xpair18 vs18 vswh vswl iout18 vdd vcd 0 steer_pair weight=16

* AMMETERS AT 0.9 V
VOUT0 iout0 0 0.9
VOUT1 iout1 0 0.9
VOUT2 iout2 0 0.9
VOUT3 iout3 0 0.9
VOUT4 iout4 0 0.9
VOUT5 iout5 0 0.9
VOUT6 iout6 0 0.9
VOUT7 iout7 0 0.9
VOUT8 iout8 0 0.9
VOUT9 iout9 0 0.9
VOUT10 iout10 0 0.9
VOUT11 iout11 0 0.9
VOUT12 iout12 0 0.9
VOUT13 iout13 0 0.9
VOUT14 iout14 0 0.9
VOUT15 iout15 0 0.9
VOUT16 iout16 0 0.9
VOUT17 iout17 0 0.9
VOUT18 iout18 0 0.9

.control
set num_threads=1
op
let icell0 = -i(vout0)
let icell1 = -i(vout1)
let icell2 = -i(vout2)
let icell3 = -i(vout3)
let icell4 = -i(vout4)
let icell5 = -i(vout5)
let icell6 = -i(vout6)
let icell7 = -i(vout7)
let icell8 = -i(vout8)
let icell9 = -i(vout9)
let icell10 = -i(vout10)
let icell11 = -i(vout11)
let icell12 = -i(vout12)
let icell13 = -i(vout13)
let icell14 = -i(vout14)
let icell15 = -i(vout15)
let icell16 = -i(vout16)
let icell17 = -i(vout17)
let icell18 = -i(vout18)
print icell0
print icell1
print icell2
print icell3
print icell4
print icell5
print icell6
print icell7
print icell8
print icell9
print icell10
print icell11
print icell12
print icell13
print icell14
print icell15
print icell16
print icell17
print icell18
.endc
.end
