Stovik bias: bias_gen and bias_helper into unit_array, mirror ratio, cascode gate, IREF pin, VG and VC capacitance
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
* VDDB reads the supply current of bias_gen and bias_helper alone.
VDDB vdd vddb 0
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p

* BIAS AND ARRAY
xbias iref range vg vc ibias bus inner en vddb 0 bias_gen
xhelper inner bus en vddb 0 bias_helper
VDIODE vg vdiode 0
xarray vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vdiode vg vc 0 unit_array
* Cell nodes inside their 0.30 to 0.45 V window
VS vs 0 0.35
* MID probe: the drawn array's MID has no metal and no name after extraction
xmid vs vg vc 0 unit_source

* DRIVER RAILS AS LOAD
VIBIAS ibias ibiasload 0
xswing ibiasload vswh vswl vcd en vdd 0 swing_bias

* CAPACITANCE PROBES
* Zero-current AC probes: each node's admittance gives its capacitance, Im(Y)/w.
IPVG 0 vg dc 0 ac 0
IPVC 0 vc dc 0 ac 0
IPIN 0 inner dc 0 ac 0

.control
op
let units = 8*(1 + 3*v(range)/v(vdd))
let ratio_error_pct = 100*(i(vdiode)/(units*i(viref)) - 1)
let iref_pin_na = 1e9*i(viref)
let vref_pin_v = v(iref)
let ibias_na = 1e9*i(vibias)
let mid = v(xmid.mid)
let bus = v(bus)
let inner = v(inner)
let power_uw = 1e6*v(vdd)*i(vddb)
print vg
print vc
print mid
print bus
print inner
print iref_pin_na
print vref_pin_v
print ratio_error_pct
print ibias_na
print power_uw

alter IPVG ac=1
ac lin 1 100k 100k
let vg_pf = 1e12*imag(1/v(vg))/(2*pi*100e3)
print vg_pf
alter IPVG ac=0
* Read VC at 30 MHz: up to a few MHz the driver's loop gives its admittance an inductive part that cancels some of the capacitance
alter IPVC ac=1
ac lin 1 30meg 30meg
let vc_pf = 1e12*imag(1/v(vc))/(2*pi*30e6)
print vc_pf
alter IPVC ac=0
* Read IN at 3 MHz too, where the helper loop's gain is under 0.01
alter IPIN ac=1
ac lin 1 3meg 3meg
let in_pf = 1e12*imag(1/v(inner))/(2*pi*3e6)
print in_pf
.endc
.end
