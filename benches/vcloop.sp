Stovik VC driver stability: loop gain of the flipped follower, VC to MF to FY to MFN to VC, by Tian's method

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p
VEN enpin 0 {vdd}
REN enpin en 2k

* BIAS, BROKEN AT THE FOLLOWER'S SOURCE
* bias_gen_vcprobe is bias_gen with the sources of MF and MF2 on the port VCS (benches/vc_loop.sh).
* VPROBE and IPROBE carry no DC; the two AC runs give the return ratio with both loading sides in place.
xhelper inner bus en vdd 0 bias_helper
xbias iref range vg vc ibias bus inner en vdd 0 vcs bias_gen_vcprobe
VPROBE vc vcs dc 0 ac 0
IPROBE 0 vc dc 0 ac 0

* WIRE LOADS
* As in stovik_core
cw_in inner 0 1f
cw_bus bus 0 2f
cw_iref iref 0 3f

* LOADS
* VC's real load: the array's 263 cascode gates beside MCC
xarray vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vs vg vg vc 0 unit_array
VS vs 0 0.35
xswing ibias vswh vswl vcd en vdd 0 swing_bias

.control
set num_threads=1
op
let vc_v = v(vc)
let fy_v = v(xbias.fy)
print vc_v
print fy_v

alter VPROBE ac=1
ac dec 40 1k 1g
let v1 = v(vc)
let i1 = i(vprobe)
alter VPROBE ac=0
alter IPROBE ac=1
ac dec 40 1k 1g
let v2 = v(vc)
let i2 = i(vprobe)
let loop = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let dc_gain_db = 20*log10(loop_mag[0])
let unity_mhz = unity_hz/1e6
print phase_margin_deg
print unity_mhz
print dc_gain_db
.endc
.end
