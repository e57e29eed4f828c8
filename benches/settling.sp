Stovik settling: full-scale steps up and down through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/settling_stimulus.txt"
.include settling_ticks.spice

.control
save v(xcore.vg) v(xcore.vc) v(xcore.vswh) i(vload)
tran 0.2n 4.5u 0 1n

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

* VSWH 100 NS AFTER EACH EDGE
meas tran vswh_before_up find v(xcore.vswh) at=1.352u
meas tran vswh_after_up find v(xcore.vswh) at=1.4538u
meas tran vswh_before_down find v(xcore.vswh) at=2.890u
meas tran vswh_after_down find v(xcore.vswh) at=2.9923u
let vswh_err_mv = 1e3*abs(vswh_after_up - vswh_before_up)
let vswh_err_down = 1e3*abs(vswh_after_down - vswh_before_down)
if vswh_err_down > vswh_err_mv
  let vswh_err_mv = vswh_err_down
end
print vswh_err_mv

let iout = -i(vload)
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
