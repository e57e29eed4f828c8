Stovik start-up: VDD, the reference and the code inputs ramped from zero in 5 us, full scale against its operating point
.include ../spice/stovik_core.spice
.param range=0 vout=0.9 ramp=5u

* SUPPLY, RANGE AND REFERENCE
* Each source gives its final value to the op and starts from zero in the transient.
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VRANGE range 0 dc {range*vdd} pwl(0 0 {ramp} {range*vdd})
VIREF iref irefpin 0
IREF irefpin 0 dc 40n pwl(0 0 {ramp} 40n)
RREF irefpin 0 50G
CREF irefpin 0 1p
* EN rises with the supply behind 2 kOhm, as the code inputs do.
VEN enpin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
REN enpin en 2k

* CODE 255
* The code inputs rise with the supply through 2 kOhm, as a kit standard cell would drive them.
VCODE code 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rc0 code c0 2k
rc1 code c1 2k
rc2 code c2 2k
rc3 code c3 2k
rc4 code c4 2k
rc5 code c5 2k
rc6 code c6 2k
rc7 code c7 2k
rc8 code c8 2k
rc9 code c9 2k
rc10 code c10 2k
rc11 code c11 2k
rc12 code c12 2k
rc13 code c13 2k
rc14 code c14 2k
rc15 code c15 2k
rc16 code c16 2k
rc17 code c17 2k
rc18 code c18 2k
xcore iout iref range en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 vdd 0 stovik_core

* OUTPUT
VOUT iout 0 {vout}

* SOLVER
* Gear integration: the trapezoidal rule rang point to point, at half the rate of the largest
* step, by up to 0.4 LSB of IOUT near the final value (doc/bias_gen.md).
.option method=gear

.control
op
let final_a = -i(vout)
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
print final_a

save i(vout) v(xcore.vg) v(xcore.vc) v(iref)
tran 0.5u 400u 0 1u
let iout = -i(vout)
let overshoot_lsb = (vecmax(iout) - op1.final_a)/op1.lsb
print overshoot_lsb
meas tran vg_end find v(xcore.vg) at=400u
meas tran vc_end find v(xcore.vc) at=400u
let vg_end_error_uv = 1e6*(vg_end - op1.v(xcore.vg))
let vc_end_error_uv = 1e6*(vc_end - op1.v(xcore.vc))
print vg_end_error_uv
print vc_end_error_uv
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
