Stovik wake: EN raised at 10 us after standby, code 255 held, full scale against its operating point
.include ../spice/stovik_core.spice
.param range=0 vout=0.9

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p
* EN gives the op its final value and starts low in the transient, with a 1 ns edge behind 2 kOhm.
VEN enpin 0 dc {vdd} pwl(0 0 10u 0 10.001u {vdd})
REN enpin en 2k

* CODE 255
* The code was loaded while EN was low; the inputs sit at VDD through 2 kOhm.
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
xcore iout iref range en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 vdd 0 stovik_core

* OUTPUT
VOUT iout 0 {vout}

.control
set num_threads=1
op
let final_a = -i(vout)
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
print final_a

* Raise the op's step counts and shunt every node to ground by 1 POhm for the standby start: with EN
* low many nodes are held only by picoamperes of leakage, and the default stepping falls back to a
* transient op at the fast corner. The shunts carry 2 fA a node at most, about 3 pA in all. Set them
* after the operating point of EN high, whose stepping they break at fast, high range.
option itl1=1000 gminsteps=100 srcsteps=100 rshunt=1e15

* Gear integration: under the trapezoidal rule the current of the capacitance on IOUT, held by the
* ideal source, flipped sign every step without decay, 0.57 LSB about full scale at tt, low range.
option method=gear

save i(vout) v(xcore.vg) v(xcore.vc)
tran 0.5u 410u 0 1u
let iout = -i(vout)
let standby_lsb = iout[0]/op1.lsb
let overshoot_lsb = (vecmax(iout) - op1.final_a)/op1.lsb
print standby_lsb
print overshoot_lsb
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
