Stovik unit_array alone: 19 cell currents from the diode units, low range
* The bias is the bench's own: the diode units take 8 LSB from a reference, VC comes from
* a long diode like the one in bias_gen, and every cell node is held through an ammeter.

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
IDIODE vdd vg 320n
RDIODE vdd vg 6.25G
CDIODE vdd vg 1p
IVC vdd vc 80n
RVC vdd vc 50G
CVC vdd vc 1p

* ARRAY
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc 0 unit_array
* VC diode, W 0.9 L 20 as MD in bias_gen
XMD vc vc 0 0 sky130_fd_pr__nfet_01v8 W=0.9 L=20 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* CELL NODES
* Held at 0.35 V, inside their 0.30 to 0.45 V window
VCELL vcell 0 0.35
VA0 vcell vs0 0
VA1 vcell vs1 0
VA2 vcell vs2 0
VA3 vcell vs3 0
VA4 vcell vs4 0
VA5 vcell vs5 0
VA6 vcell vs6 0
VA7 vcell vs7 0
VA8 vcell vs8 0
VA9 vcell vs9 0
VA10 vcell vs10 0
VA11 vcell vs11 0
VA12 vcell vs12 0
VA13 vcell vs13 0
VA14 vcell vs14 0
VA15 vcell vs15 0
VA16 vcell vs16 0
VA17 vcell vs17 0
VA18 vcell vs18 0

.control
set num_threads=1
op
let icell0 = i(va0)
let icell1 = i(va1)
let icell2 = i(va2)
let icell3 = i(va3)
let icell4 = i(va4)
let icell5 = i(va5)
let icell6 = i(va6)
let icell7 = i(va7)
let icell8 = i(va8)
let icell9 = i(va9)
let icell10 = i(va10)
let icell11 = i(va11)
let icell12 = i(va12)
let icell13 = i(va13)
let icell14 = i(va14)
let icell15 = i(va15)
let icell16 = i(va16)
let icell17 = i(va17)
let icell18 = i(va18)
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
print vg
print vc
.endc
.end
