Stovik function: full code ramp at 2.6 MS/s through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0
.param tclk=384.615n tfirst=200n

* STIMULUS
* Two edges after reset are ignored, so code c is loaded on edge 3+c.
* D changes on falling clock edges.
VCLK clk 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
VRST rstn 0 pwl(0 0 100n 0 101n {vdd})
VD0 d0 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {1*tclk-1n} {2*tclk})
VD1 d1 0 pulse(0 {vdd} {tfirst+3.5*tclk} 1n 1n {2*tclk-1n} {4*tclk})
VD2 d2 0 pulse(0 {vdd} {tfirst+5.5*tclk} 1n 1n {4*tclk-1n} {8*tclk})
VD3 d3 0 pulse(0 {vdd} {tfirst+9.5*tclk} 1n 1n {8*tclk-1n} {16*tclk})
VD4 d4 0 pulse(0 {vdd} {tfirst+17.5*tclk} 1n 1n {16*tclk-1n} {32*tclk})
VD5 d5 0 pulse(0 {vdd} {tfirst+33.5*tclk} 1n 1n {32*tclk-1n} {64*tclk})
VD6 d6 0 pulse(0 {vdd} {tfirst+65.5*tclk} 1n 1n {64*tclk-1n} {128*tclk})
VD7 d7 0 pulse(0 {vdd} {tfirst+129.5*tclk} 1n 1n {128*tclk-1n} {256*tclk})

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
