Stovik update rate: a code sequence at 2.6 MS/s, then the same codes held
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/update_stimulus.txt"
.include update_ticks.spice

.control
save v(xcore.vg) v(xcore.vc) i(vload)
tran 0.2n 32.1u 0 5n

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

* HELD AND SETTLED VALUES
* A fast code is read 2 ns before the next edge, a held one before the edge that ends its four periods.
let fast = vector(16)
let settled = vector(16)
let k = 0
while k < 16
  let tread = 200n + (3 + k)*384.615n - 2n
  meas tran ifast find i(vload) at=$&tread
  let fast[k] = -ifast
  let tread = 200n + (22 + 4*k)*384.615n - 2n
  meas tran isettled find i(vload) at=$&tread
  let settled[k] = -isettled
  let k = k + 1
end
setplot new
compose code values 0 255 0 128 127 15 16 240 1 254 64 191 32 223 0 255
let iout = tran1.fast
setscale code
set wr_singlescale
set wr_vecnames
wrdata held.txt iout
let iout = tran1.settled
wrdata dc.txt iout
.endc
.end
