Stovik model fit: cell currents at both ranges beside the whole core's operating points
.include ../spice/stovik_core.spice
.include dc_top.spice

* CELL BLOCK
* The blocks of the linearity bench, each cell read through its own steering pair, on, into an
* ammeter at 0.9 V. It shares only the supply with the core, so each op solves both at once.
VCRANGE crange 0 {range*vdd}
ICREF ciref 0 40n
RCREF ciref 0 50G
CCREF ciref 0 1p
xcbias ciref crange cvg cvc cibias cbus cin en vdd 0 bias_gen
xchelper cin cbus en vdd 0 bias_helper
xcarray cvs0 cvs1 cvs2 cvs3 cvs4 cvs5 cvs6 cvs7 cvs8 cvs9 cvs10 cvs11 cvs12 cvs13 cvs14 cvs15 cvs16 cvs17 cvs18 cvg cvg cvc 0 unit_array
xcswing cibias cvswh cvswl cvcd en vdd 0 swing_bias
xcpair0 cvs0 cvswh cvswl ciout0 vdd cvcd 0 steer_pair weight=1
xcpair1 cvs1 cvswh cvswl ciout1 vdd cvcd 0 steer_pair weight=2
xcpair2 cvs2 cvswh cvswl ciout2 vdd cvcd 0 steer_pair weight=4
xcpair3 cvs3 cvswh cvswl ciout3 vdd cvcd 0 steer_pair weight=8
xcpair4 cvs4 cvswh cvswl ciout4 vdd cvcd 0 steer_pair weight=16
xcpair5 cvs5 cvswh cvswl ciout5 vdd cvcd 0 steer_pair weight=16
xcpair6 cvs6 cvswh cvswl ciout6 vdd cvcd 0 steer_pair weight=16
xcpair7 cvs7 cvswh cvswl ciout7 vdd cvcd 0 steer_pair weight=16
xcpair8 cvs8 cvswh cvswl ciout8 vdd cvcd 0 steer_pair weight=16
xcpair9 cvs9 cvswh cvswl ciout9 vdd cvcd 0 steer_pair weight=16
xcpair10 cvs10 cvswh cvswl ciout10 vdd cvcd 0 steer_pair weight=16
xcpair11 cvs11 cvswh cvswl ciout11 vdd cvcd 0 steer_pair weight=16
xcpair12 cvs12 cvswh cvswl ciout12 vdd cvcd 0 steer_pair weight=16
xcpair13 cvs13 cvswh cvswl ciout13 vdd cvcd 0 steer_pair weight=16
xcpair14 cvs14 cvswh cvswl ciout14 vdd cvcd 0 steer_pair weight=16
xcpair15 cvs15 cvswh cvswl ciout15 vdd cvcd 0 steer_pair weight=16
xcpair16 cvs16 cvswh cvswl ciout16 vdd cvcd 0 steer_pair weight=16
xcpair17 cvs17 cvswh cvswl ciout17 vdd cvcd 0 steer_pair weight=16
xcpair18 cvs18 cvswh cvswl ciout18 vdd cvcd 0 steer_pair weight=16
VCOUT0 ciout0 0 0.9
VCOUT1 ciout1 0 0.9
VCOUT2 ciout2 0 0.9
VCOUT3 ciout3 0 0.9
VCOUT4 ciout4 0 0.9
VCOUT5 ciout5 0 0.9
VCOUT6 ciout6 0 0.9
VCOUT7 ciout7 0 0.9
VCOUT8 ciout8 0 0.9
VCOUT9 ciout9 0 0.9
VCOUT10 ciout10 0 0.9
VCOUT11 ciout11 0 0.9
VCOUT12 ciout12 0 0.9
VCOUT13 ciout13 0 0.9
VCOUT14 ciout14 0 0.9
VCOUT15 ciout15 0 0.9
VCOUT16 ciout16 0 0.9
VCOUT17 ciout17 0 0.9
VCOUT18 ciout18 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE 0 AT BOTH RANGES
* The bench's own range first, for the transient's start, then the other. Cell k is in the model's
* order: unary u0 to u14 (pairs 4 to 18), then binary b0 to b3 (pairs 0 to 3).
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let range_here = floor(v(range)/v(vdd) + 0.5)
set range_here = "$&range_here"
let vg_zero = v(xcore.vg)
let vc_zero = v(xcore.vc)
print vg_zero vc_zero
let cells = vector(19)
let k = 0
while k < 19
  let pair = k + 4 - 19*(k ge 15)
  let cells[k] = -i(vcout$&pair)
  let k = k + 1
end
let level = $vhigh*(1 - $range_here)
alter vrange dc = $&level
alter vcrange dc = $&level
op
let cells = vector(19)
let k = 0
while k < 19
  let pair = k + 4 - 19*(k ge 15)
  let cells[k] = -i(vcout$&pair)
  let k = k + 1
end
let level = $vhigh*$range_here
alter vrange dc = $&level
alter vcrange dc = $&level

* CELL TABLE
setplot new
let cell = vector(19)
let here = op1.cells
let other = op2.cells
let zero = vector(2)
let zero[0] = -op1.vload#branch
let zero[1] = -op2.vload#branch
if $range_here eq 0
  let low = here
  let high = other
  let offset_low = zero[0]
  let offset_high = zero[1]
else
  let low = other
  let high = here
  let offset_low = zero[1]
  let offset_high = zero[0]
end
setscale cell
wrdata cells.txt low high
let range = vector(2)
let offsets = vector(2)
let offsets[0] = offset_low
let offsets[1] = offset_high
setscale range
wrdata offsets.txt offsets

* FULL SCALE AT THE BENCH'S RANGE
* The step's finals, and VG's gain to full scale, which benches/with_op.sh asks of every op deck
let k = 0
while k < 15
  alter vu$&k dc = $vhigh
  let k = k + 1
end
let k = 0
while k < 4
  alter vb$&k dc = $vhigh
  let k = k + 1
end
op
let vg_last = v(xcore.vg)
let full = -i(vload)
alter iref dc = 40.4n
op
let vg_gain = (-i(vload) - op3.full)/(v(xcore.vg) - op3.vg_last)
let vg_last = op3.vg_last
print vg_last vg_gain

setplot new
let code = vector(2)
let code[1] = 255
let iout = vector(2)
let iout[0] = -op1.vload#branch
let iout[1] = op3.full
setscale code
wrdata dc.txt iout
.endc
.end
