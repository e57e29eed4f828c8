Stovik range step: RANGE changed at 10 us and back at 130 us, full scale at code 255 against operating points
.include ../spice/stovik_core.spice
.param range=0 vout=0.9
.param step={(1 - 2*range)*vdd}

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
* RANGE comes through 2 kOhm with 1 ns edges; VSTEP carries the change.
VRANGE rangea 0 {range*vdd}
VSTEP rangeb rangea dc 0 pwl(0 0 10u 0 10.001u {step} 130u {step} 130.001u 0)
rrange rangeb range 2k
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p

* CODE 255
* The code inputs and EN sit at VDD through 2 kOhm, as a kit standard cell would drive them.
rc0 vdd c0 2k
rc1 vdd c1 2k
rc2 vdd c2 2k
rc3 vdd c3 2k
rc4 vdd c4 2k
rc5 vdd c5 2k
rc6 vdd c6 2k
rc7 vdd c7 2k
rc8 vdd c8 2k
rc9 vdd c9 2k
rc10 vdd c10 2k
rc11 vdd c11 2k
rc12 vdd c12 2k
rc13 vdd c13 2k
rc14 vdd c14 2k
rc15 vdd c15 2k
rc16 vdd c16 2k
rc17 vdd c17 2k
rc18 vdd c18 2k
ren vdd en 2k
xcore iout iref range en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 vdd 0 stovik_core

* OUTPUT
VOUT iout 0 {vout}

* SOLVER
* Gear integration: the trapezoidal rule rang point to point, at half the rate of the largest
* step, by up to 0.4 LSB of IOUT near the final value (doc/bias_gen.md).
.option method=gear
* Take vntol at ngspice's default of 1 uV: the inverted RANGE gate sits at VSS with 0.1 uV of
* solver noise, and 10 nV made every step after a change from the low range take about 40 Newton
* iterations (24 CPU-minutes a run at slow against 20 s). VG and VC converge on reltol far above it.
.option vntol=1e-6
* Factor with Sparse, ngspice's own solver, in place of KLU: after a change from an operating
* point at the low range, KLU left 1 to 3 uV of noise on the inverted RANGE gate at VSS, and every
* step took about 33 Newton iterations (over 30 minutes a run at slow against 1 with Sparse).
.option sparse

.control
* FINALS
* Full scale at each state from an operating point of the same circuit
op
let start_a = -i(vout)
print start_a
let stepv = v(vdd) - 2*v(rangea)
alter VSTEP dc=$&stepv
op
let stepped_a = -i(vout)
print stepped_a
alter VSTEP dc=0

* Each edge gets 120 us, so that a settling time past the rows' 100 us still lands before the
* last tenth of its window, which the settling search keeps clear.
save i(vout)
tran 0.2u 250u 0 0.5u
let iout = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
