Stovik output impedance: full-scale change as the output moves from 0.6 V to 1.2 V
.include ../spice/stovik_core.spice
.include static_top.spice
.param range=0 vout=0.6

.control
op
let ilow = -i(vout)
alter vout dc=1.2
op
let ihigh = -i(vout)
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
let fs_shift_lsb = abs(ihigh - op1.ilow)/lsb
print fs_shift_lsb
.endc
.end
