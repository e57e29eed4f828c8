Stovik bias_gen and bias_helper alone: full-scale current into the 8 bias diode units against 8 or 32 times 40 nA
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN en 0 {vdd}
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p

* BIAS
xbias iref range vg vc ibias bus inner en vdd 0 bias_gen
xhelper inner bus en vdd 0 bias_helper

* DIODE UNITS
* The array's 8 diode units, drains joined to VG through the meter as the core joins VDIODE
VDIODE vg vdiode 0
xd0 vdiode vg vc 0 unit_source
xd1 vdiode vg vc 0 unit_source
xd2 vdiode vg vc 0 unit_source
xd3 vdiode vg vc 0 unit_source
xd4 vdiode vg vc 0 unit_source
xd5 vdiode vg vc 0 unit_source
xd6 vdiode vg vc 0 unit_source
xd7 vdiode vg vc 0 unit_source

* IBIAS held near swing_bias's input: MPB's drain feeds nothing back
VIBIAS ibias 0 0.6

.control
op
let units = 8*(1 + 3*v(range)/v(vdd))
let fullscale_error_pct = 100*(i(vdiode)/(units*40n) - 1)
let iref_pin_na = 1e9*(40n + v(iref)/50G)
let vg_v = v(vg)
let vc_v = v(vc)
print fullscale_error_pct
print iref_pin_na
print vg_v
print vc_v
.endc
.end
