Stovik linearity: cell currents of unit_array biased by bias_gen, cell nodes at 0.9 V
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p

* BIAS AND ARRAY
xbias iref range vg vc ibias bus vdd 0 bias_gen
xhelper iref bus vdd 0 bias_helper
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc 0 unit_array

* DRIVER RAILS AS LOAD
xswing ibias vswh vswl vdd 0 swing_bias

* CELL NODES
VS0 vs0 0 0.9
VS1 vs1 0 0.9
VS2 vs2 0 0.9
VS3 vs3 0 0.9
VS4 vs4 0 0.9
VS5 vs5 0 0.9
VS6 vs6 0 0.9
VS7 vs7 0 0.9
VS8 vs8 0 0.9
VS9 vs9 0 0.9
VS10 vs10 0 0.9
VS11 vs11 0 0.9
VS12 vs12 0 0.9
VS13 vs13 0 0.9
VS14 vs14 0 0.9
VS15 vs15 0 0.9
VS16 vs16 0 0.9
VS17 vs17 0 0.9
VS18 vs18 0 0.9

.control
op
let icell0 = -i(vs0)
let icell1 = -i(vs1)
let icell2 = -i(vs2)
let icell3 = -i(vs3)
let icell4 = -i(vs4)
let icell5 = -i(vs5)
let icell6 = -i(vs6)
let icell7 = -i(vs7)
let icell8 = -i(vs8)
let icell9 = -i(vs9)
let icell10 = -i(vs10)
let icell11 = -i(vs11)
let icell12 = -i(vs12)
let icell13 = -i(vs13)
let icell14 = -i(vs14)
let icell15 = -i(vs15)
let icell16 = -i(vs16)
let icell17 = -i(vs17)
let icell18 = -i(vs18)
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
