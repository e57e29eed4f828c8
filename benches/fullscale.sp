Stovik full scale: code 255 and code 0 with the output held at 0.9 V
.include ../spice/stovik_core.spice
.include static_top.spice
.param range=0 vout=0.9

* MISMATCH FLAG
* The kit's mismatch switch as a node, so that a mismatch sample skips the code 0 point, which no
* sampled row reads
VMISMATCH mismatch 0 {MC_MM_SWITCH}

.control
op
let ifs = -i(vout)
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
let error_pct = 100*(ifs/(255*lsb) - 1)
let iref_pin_na = 1e9*i(viref)
let iref_pin_v = v(iref)
* The common gate MCG needs about 0.1 V from the inner node down to the pin
let inner_v = v(xcore.inner)
let inner_above_pin_v = v(xcore.inner) - v(iref)
print error_pct
print iref_pin_na
print iref_pin_v
print inner_v
print inner_above_pin_v
if v(mismatch) < 0.5
  alter vcode dc=0
  op
  let code0_lsb = -i(vout)/op1.lsb
  print code0_lsb
end
.endc
.end
