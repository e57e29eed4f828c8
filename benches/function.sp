Stovik function: full code ramp at 2.6 MS/s through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/function_stimulus.txt"
.include function_ticks.spice

.control
save v(xcore.vg) v(xcore.vc) i(vload) i(vdd)
tran 1n 99.5u 0 50n

* BIAS AT THE START
* d_cosim runs Icarus once a process, so no separate op precedes the transient. A start off the
* operating point shows as drift of VG and VC before the first clock edge.
meas tran vg_high max v(xcore.vg) from=0 to=199n
meas tran vg_low min v(xcore.vg) from=0 to=199n
meas tran vc_high max v(xcore.vc) from=0 to=199n
meas tran vc_low min v(xcore.vc) from=0 to=199n
let vg_drift_uv = 1e6*(vg_high - vg_low)
let vc_drift_uv = 1e6*(vc_high - vc_low)
print vg_drift_uv
print vc_drift_uv

* HELD VALUES
* Each code is read 2 ns before the edge that replaces it.
let held = vector(256)
let k = 0
while k < 256
  let tread = 200n + (3 + k)*384.615n - 2n
  meas tran iheld find i(vload) at=$&tread
  let held[k] = -iheld
  let k = k + 1
end
setplot new
let code = vector(256)
let iout = tran1.held
setscale code
set wr_singlescale
set wr_vecnames
wrdata held.txt iout
.endc
.end
