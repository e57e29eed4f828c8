Stovik standby: EN low, supply current of each block and IOUT leakage at 1.2 V, codes 255 and 0

* SUPPLY, RANGE AND REFERENCE
* Zero-volt sources split VDD so that each block's share can be read; VDD itself carries them all.
VDD vdd 0 {vdd}
VBIAS vdd vddbias 0
VHELPER vdd vddhelper 0
VSWING vdd vddswing 0
* The switch row's drivers and its pairs' dump node share one supply port
VDRIVER vdd vdddriver 0
VRANGE range 0 {range*vdd}
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p
* Start the op's search with the pin at VSS, where the core holds it. A pin that the core leaves
* floating then still reaches its true point below VSS: without the nodeset the op diverged at fast.
.nodeset v(iref)=0 v(irefpin)=0
* EN low behind 2 kOhm, as a kit standard cell would hold it
VEN enpin 0 0
REN enpin en 2k

* CODE
* The logic keeps its code while EN is low; the deck runs code 255, then code 0.
VCODE code 0 {vdd}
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
xcore iout iref range en c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 vdd 0
+ vddbias vddhelper vddswing vdddriver stovik_core_split

* OUTPUT
VOUT iout 0 1.2

.control
set num_threads=1
* Raise the op's step counts and shunt every node to ground by 1 POhm: with EN low many nodes are
* held only by picoamperes of leakage, and the default stepping falls back to a transient op at the
* fast corner. The shunts carry 2 fA a node at most, about 3 pA in all.
option itl1=1000 gminsteps=100 srcsteps=100 rshunt=1e15
op
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
let full_total = -i(vdd)
let full_bias = i(vbias)
let full_helper = i(vhelper)
let full_swing = i(vswing)
let full_driver = i(vdriver)
let full_leak = -i(vout)
let full_vg = v(xcore.vg)
let full_vc = v(xcore.vc)
let full_sw = v(xcore.xrow.sw18)
let full_iref = v(iref)
alter vcode dc=0
op
let zero_total = -i(vdd)
let zero_leak = -i(vout)
setplot op1
* The worse code sets each figure; the shares are those of the worse code's total.
if op2.zero_total > full_total
  let total = op2.zero_total
  let bias = op2.i(vbias)
  let helper = op2.i(vhelper)
  let swing = op2.i(vswing)
  let driver = op2.i(vdriver)
else
  let total = full_total
  let bias = full_bias
  let helper = full_helper
  let swing = full_swing
  let driver = full_driver
end
let leak = max(full_leak, op2.zero_leak)
let standby_na = 1e9*total
let bias_gen_na = 1e9*bias
let bias_helper_na = 1e9*helper
let swing_bias_na = 1e9*swing
let switch_row_na = 1e9*driver
let rest_na = 1e9*(total - bias - helper - swing - driver)
let iout_leak_lsb = leak/lsb
let vg_mv = 1e3*max(full_vg, op2.v(xcore.vg))
let vc_mv = 1e3*max(full_vc, op2.v(xcore.vc))
let sw_mv = 1e3*max(full_sw, op2.v(xcore.xrow.sw18))
* A reference sink cannot pull its pin below VSS, so the pin must sit there with no help from it.
if abs(op2.v(iref)) > abs(full_iref)
  let iref_pin_mv = 1e3*op2.v(iref)
else
  let iref_pin_mv = 1e3*full_iref
end
print standby_na
print bias_gen_na
print bias_helper_na
print swing_bias_na
print switch_row_na
print rest_na
print iout_leak_lsb
print vg_mv
print vc_mv
print sw_mv
print iref_pin_mv
.endc
.end
