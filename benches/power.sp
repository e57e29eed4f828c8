Stovik power: codes 0 and 255 alternating at 2.6 MS/s
.include ../spice/stovik_core.spice
.include dac_top.spice
.param range=0
.param tclk=384.615n tfirst=200n

* STIMULUS
* From edge 3 on, every edge loads the other code.
VCLK clk 0 pulse(0 {vdd} {tfirst} 1n 1n {tclk/2-1n} {tclk})
VRST rstn 0 pwl(0 0 100n 0 101n {vdd})
VD7 d7 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD6 d6 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD5 d5 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD4 d4 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD3 d3 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD2 d2 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD1 d1 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})
VD0 d0 0 pulse(0 {vdd} {tfirst+2.5*tclk} 1n 1n {tclk-1n} {2*tclk})

* Eight whole periods from edge 5, four of each code.
.meas tran isupply avg i(vdd) from={tfirst+4*tclk} to={tfirst+12*tclk}
.meas tran supply_uw param='-1e6*isupply*vdd'

.control
save v(xcore.vg) v(xcore.vc) i(vdd)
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
.endc
.end
