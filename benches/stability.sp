Stovik bias stability: loop gain of the helper loop, inner node to follower to bus to input device, by Tian's method
.param range=0 cref=1p

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
IREF iref 0 40n
RREF iref 0 50G
* The reference's own capacitance, a parameter so that each row can name it
CREF iref 0 {cref}

* BIAS, BROKEN AT THE BUS
* VPROBE and IPROBE carry no DC; the two AC runs give the return ratio with both loading sides in place.
xhelper inner bush en vdd 0 bias_helper
VPROBE bush busg dc 0 ac 0
IPROBE 0 bush dc 0 ac 0
xbias iref range vg vc ibias busg inner en vdd 0 bias_gen

* WIRE LOADS
* As in stovik_core
cw_in inner 0 1f
cw_bus bush 0 2f
cw_iref iref 0 3f

* LOADS
xarray vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vg vg vc 0 unit_array
VS vs 0 0.35
xswing ibias vswh vswl vcd en vdd 0 swing_bias

.control
op
print v(iref) v(inner) v(bush)

alter VPROBE ac=1
ac dec 40 10 100meg
let v1 = v(bush)
let i1 = i(vprobe)
alter VPROBE ac=0
alter IPROBE ac=1
ac dec 40 10 100meg
let v2 = v(bush)
let i2 = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let dc_gain_db = 20*log10(loop_mag[0])
let unity_khz = unity_hz/1e3
print phase_margin_deg
print unity_khz
print dc_gain_db
.endc
.end
