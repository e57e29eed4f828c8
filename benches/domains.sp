Stovik supply domains: code 255 from logic on VDDD off VDD, against the same code at VDD
.include ../spice/stovik_core.spice
.include supply.spice
.param range=0 vout=0.9
* VDDD at the far end of the supply range from the corner's VDD, and 0.1 V toward it
.param vddd={vdd > 1.9 ? 1.62 : (vdd < 1.7 ? 1.98 : vdd)}
.param vddd_near={vdd > 1.9 ? vdd - 0.1 : (vdd < 1.7 ? vdd + 0.1 : vdd)}

* CODE
* A static input draws no current, so the code needs no source resistance.
VCODE code 0 {vddd}
VNEAR near 0 {vddd_near}
xcore iout iref range en code code code code code code code code code code code code code code code code code code code vdd 0 stovik_core
VOUT iout 0 {vout}

.control
set num_threads=1
op
let lsb = 40e-9*(1 + 3*v(range)/v(vdd))
let vddd_v = v(code)
let full_a = -i(vout)
let supply_a = -i(vdd)
alter vcode dc=$&v(near)
op
let near_supply_a = -i(vdd)
alter vcode dc=$&v(vdd)
op
let fullscale_shift_lsb = (op1.full_a - (-i(vout)))/op1.lsb
let extra_supply_na = 1e9*(op1.supply_a - (-i(vdd)))
let extra_supply_100mv_na = 1e9*(op2.near_supply_a - (-i(vdd)))
let vddd_v = op1.vddd_v
print vddd_v
print fullscale_shift_lsb
print extra_supply_na
print extra_supply_100mv_na
.endc
.end
