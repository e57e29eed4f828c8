Stovik delivered top: reset, then codes 0, 255, 128 and 1 at 2.6 MS/s through the routed logic
.include ../spice/stovik_core.spice
.include ../spice/stovik_top.spice
.include ../build/top/stovik_logic_cells.spice
.include ../build/top/stovik_logic.spice
.include supply.spice
VDDD vddd 0 {vdd}

* STIMULUS
* Clock, reset and code come as digital events from a table typed out by stimulus.py.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/top_stimulus.txt"
.include top_ticks.spice

* Inputs arrive as a kit standard cell drives them: 1 ns edges behind 2 kOhm.
ain [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [oclk orstn od7 od6 od5 od4 od3 od2 od1 od0] bench_in
.model bench_in dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=1n t_fall=1n
rclk oclk clk 2k
rrstn orstn rst_n 2k
rd7 od7 d7 2k
rd6 od6 d6 2k
rd5 od5 d5 2k
rd4 od4 d4 2k
rd3 od3 d3 2k
rd2 od2 d2 2k
rd1 od1 d1 2k
rd0 od0 d0 2k

* TOP
xtop d7 d6 d5 d4 d3 d2 d1 d0 clk rst_n vddd 0 vdd 0 iout iref range en stovik_top

* LOAD
* The specification's sensor: 0.9 V through 5 kOhm, 2 pF at the pin.
VLOAD sensor 0 0.9
RLOAD sensor iout 5k
CLOAD iout 0 2p

* OPERATING POINTS
* dc_ parameters come from the bench's operating-point deck (benches/with_op.sh).
VGZERO vgzero 0 {dc_vg_zero}
VCZERO vczero 0 {dc_vc_zero}

* SOLVER
.option reltol=1e-4

.control
set num_threads=1
set xtrtol=7
save v(xtop.xcore.vg) v(xtop.xcore.vc) v(vgzero) v(vczero) i(vload)
tran 0.2n 2.52u 0 5n

* BIAS AT THE START
* RST_N is low at the operating point, so the logic starts cleared and the core at code 0.
let vg_start_uv = 1e6*abs(v(xtop.xcore.vg)[0] - v(vgzero)[0])
let vc_start_uv = 1e6*abs(v(xtop.xcore.vc)[0] - v(vczero)[0])
print vg_start_uv
print vc_start_uv

* HELD VALUES
* Each code is read 2 ns before the edge that replaces it; its DC value comes from the operating points.
let held = vector(4)
let k = 0
while k < 4
  let tread = 200n + (3 + k)*384.615n - 2n
  meas tran iheld find i(vload) at=$&tread
  let held[k] = -iheld
  let k = k + 1
end
setplot new
compose code values 0 255 128 1
let iout = tran1.held
setscale code
set wr_singlescale
set wr_vecnames
wrdata held.txt iout
.endc
.end
