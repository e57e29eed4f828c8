Stovik settling: full-scale steps up and down through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/settling_stimulus.txt"
.include settling_ticks.spice

* OPERATING POINTS
* dc_ parameters come from the bench's operating-point deck (benches/with_op.sh).
VGZERO vgzero 0 {dc_vg_zero}
VCZERO vczero 0 {dc_vc_zero}
VGFULL vgfull 0 {dc_vg_last}
VGGAIN vggain 0 {dc_vg_gain}

.control
set num_threads=1
save v(xcore.vg) v(xcore.vc) v(vgzero) v(vczero) v(vgfull) v(vggain) v(range) v(vdd) v(xcore.vswh) i(vload)
tran 0.2n 4.5u 0 1n

* BIAS AT THE START
* d_cosim runs Icarus once a process, so the operating point of code 0, where reset leaves the
* logic, comes from a deck of its own run just before; a start off it fails.
let vg_start_uv = 1e6*abs(v(xcore.vg)[0] - v(vgzero)[0])
let vc_start_uv = 1e6*abs(v(xcore.vc)[0] - v(vczero)[0])
print vg_start_uv
print vc_start_uv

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

* VG KICK 100 NS AFTER EACH EDGE
* VG's distance from its operating point at the new code, times the full-scale current per volt of VG
let lsb = 40e-9*(1 + 3*v(range)[0]/v(vdd)[0])
meas tran vg_after_up find v(xcore.vg) at=1.4538u
meas tran vg_after_down find v(xcore.vg) at=2.9923u
let vg_kick_lsb = abs(vg_after_up - v(vgfull)[0])*v(vggain)[0]/lsb
let vg_kick_down = abs(vg_after_down - v(vgzero)[0])*v(vggain)[0]/lsb
if vg_kick_down > vg_kick_lsb
  let vg_kick_lsb = vg_kick_down
end
print vg_kick_lsb

let iout = -i(vload)
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
