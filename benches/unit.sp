Stovik unit: one array unit under the eight bias diode units, cell node at the low end of its window
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p

* CASCODE GATE
* bias_gen makes VC as in the circuit; its own legs feed a separate set of diode units.
xbias iref range vgbias vc ibias bus inner en vdd 0 bias_gen
xhelper inner bus en vdd 0 bias_helper
xbias0 vgbias vgbias vc 0 unit_source
xbias1 vgbias vgbias vc 0 unit_source
xbias2 vgbias vgbias vc 0 unit_source
xbias3 vgbias vgbias vc 0 unit_source
xbias4 vgbias vgbias vc 0 unit_source
xbias5 vgbias vgbias vc 0 unit_source
xbias6 vgbias vgbias vc 0 unit_source
xbias7 vgbias vgbias vc 0 unit_source
xswing ibias vswh vswl vcd en vdd 0 swing_bias

* DIODE UNITS AND THE UNIT
* The diode units take exactly 8 LSB, so the spread of iunit is the unit's own mismatch
* plus that of the mean of eight diode units, 6% above the unit's alone.
IDIODE vdd vg {8*40n*(1 + 3*range)}
xdiode0 vg vg vc 0 unit_source
xdiode1 vg vg vc 0 unit_source
xdiode2 vg vg vc 0 unit_source
xdiode3 vg vg vc 0 unit_source
xdiode4 vg vg vc 0 unit_source
xdiode5 vg vg vc 0 unit_source
xdiode6 vg vg vc 0 unit_source
xdiode7 vg vg vc 0 unit_source
xunit top vg vc 0 unit_source
VTOP top 0 0.3

.control
op
let iunit = -i(vtop)
let mid = v(xunit.mid)
let top = v(top)
print iunit
print mid
print top
print vg
print vc
.endc
.end
