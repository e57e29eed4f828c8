Stovik power: codes 0 and 255 alternating at 2.6 MS/s
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/power_stimulus.txt"
.include power_ticks.spice

.control
save v(xcore.vg) v(xcore.vc) v(vdd) i(vdd)
tran 0.2n 5u 0 2n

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

* SUPPLY POWER
* Eight whole periods from edge 5, four of each code.
meas tran isupply avg i(vdd) from=1.738460u to=4.815380u
meas tran vsupply avg v(vdd) from=1.738460u to=4.815380u
let supply_uw = -1e6*isupply*vsupply
print supply_uw
.endc
.end
