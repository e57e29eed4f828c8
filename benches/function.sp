Stovik function: full code ramp at 2.6 MS/s through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/function_stimulus.txt"
.include function_ticks.spice

* OPERATING POINTS
* dc_ parameters come from the bench's operating-point deck (benches/with_op.sh).
VGZERO vgzero 0 {dc_vg_zero}
VCZERO vczero 0 {dc_vc_zero}

* SOLVER
* Take reltol 1e-3 for the ramp alone: the row resolves 0.5 LSB, 0.2% of full scale, in values held
* to the end of each period. Against 1e-4 every held value moved 0.0005 LSB at most and the
* transient took 379 against 745 CPU-seconds (tt, low range, extracted array).
* Put trtol back at ngspice's usual 7, which it drops to 1 wherever XSPICE devices are: the held
* values moved 0.0001 LSB at most and the transient took 5.2 CPU-minutes against 9.0 (tt, low range).
.option reltol=1e-3

.control
set num_threads=1
set xtrtol=7
save v(xcore.vg) v(xcore.vc) v(vgzero) v(vczero) i(vload) i(vdd)
tran 1n 99.5u 0 50n

* BIAS AT THE START
* d_cosim runs Icarus once a process, so the operating point of code 0, where reset leaves the
* logic, comes from a deck of its own run just before; a start off it fails.
let vg_start_uv = 1e6*abs(v(xcore.vg)[0] - v(vgzero)[0])
let vc_start_uv = 1e6*abs(v(xcore.vc)[0] - v(vczero)[0])
print vg_start_uv
print vc_start_uv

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
