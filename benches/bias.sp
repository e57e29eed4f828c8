Stovik bias: bias_gen into unit_array, mirror ratio, cascode gate and IREF pin
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p

* BIAS AND ARRAY
xbias iref range vg vc ibias vdd 0 bias_gen
VDIODE vg vdiode 0
xarray vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vdiode vg vc 0 unit_array
* Cell nodes inside their 0.30 to 0.45 V window
VS vs 0 0.35

* DRIVER RAILS AS LOAD
VIBIAS ibias ibiasload 0
xswing ibiasload vswh vswl vcd vdd 0 swing_bias

.control
op
let units = 8*(1 + 3*v(range)/v(vdd))
let ratio_error_pct = 100*(i(vdiode)/(units*i(viref)) - 1)
let iref_pin_na = 1e9*i(viref)
let vref_pin_v = v(iref)
let ibias_na = 1e9*i(vibias)
let mid = v(xarray.xr01c01.mid)
print vg
print vc
print mid
print iref_pin_na
print vref_pin_v
print ratio_error_pct
print ibias_na
.endc
.end
