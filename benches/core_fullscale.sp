Stovik full scale on the whole core's extraction: code 255 with the output held at 0.9 V
.include static_top.spice
.param range=0 vout=0.9

.control
op
let ifs = -i(vout)
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
let error_pct = 100*(ifs/(255*lsb) - 1)
let iref_pin_na = 1e9*i(viref)
let iref_pin_v = v(iref)
print error_pct
print iref_pin_na
print iref_pin_v
.endc
.end
