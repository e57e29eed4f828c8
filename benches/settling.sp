Stovik settling: full-scale steps up and down through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0
.param tclk=384.615n tfirst=200n

* STIMULUS
* Code 255 is loaded on edge 4 and code 0 on edge 8.
VCLK clk 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
VRST rstn 0 pwl(0 0 100n 0 101n {vdd})
VD7 d7 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD6 d6 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD5 d5 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD4 d4 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD3 d3 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD2 d2 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD1 d1 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})
VD0 d0 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {4*tclk-1n} {100*tclk})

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
meas tran vswh_after_up find v(xcore.vswh) at=1.4539u
meas tran vswh_before_down find v(xcore.vswh) at=2.890u
meas tran vswh_after_down find v(xcore.vswh) at=2.9928u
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
