Stovik switch_row: a 16-unit cell node of the drawn row in its output and dump states, the other 18 cells on
.param range=0

* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p

* BIAS, RAILS AND ARRAY
xbias iref range vg vc ibias bus inner en vdd 0 bias_gen
xhelper inner bus en vdd 0 bias_helper
xswing ibias vswh vswl vcd en vdd 0 swing_bias
xarray vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vg vg vc 0 unit_array

* ROW
* Cell 18 (U14, the top slot) is under test; its input comes through 2 kOhm from a static
* source, so both states come from one netlist. Every other input is held high, its cell on.
VIN inp 0 0
RIN inp u14 2k
VON on 0 {vdd}
xrow vs0 vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18
+ on on on on on on on on on on on on on on on on on on u14
+ iout vswh vswl vcd en vdd 0 switch_row

* OUTPUT
VIOUT iout 0 0.9

.control
set num_threads=1

* IOUT AT 0.6 V
alter viout = 0.6
alter vin = 0
op
set vdd_v = "$&v(vdd)"
set vs_dump_a = "$&v(vs18)"
alter vin = $vdd_v
op
set vs_out_a = "$&v(vs18)"
set turned_on_a = "$&v(xrow.sw18)"

* IOUT AT 1.2 V
alter viout = 1.2
alter vin = 0
op
set vs_dump_c = "$&v(vs18)"
alter vin = $vdd_v
op
set vs_out_c = "$&v(vs18)"
set turned_on_c = "$&v(xrow.sw18)"

* IOUT AT 0.9 V
alter viout = 0.9
alter vin = 0
op
set vs_dump_b = "$&v(vs18)"
set turned_off_b = "$&v(xrow.sw18)"
alter vin = $vdd_v
op
set vs_out_b = "$&v(vs18)"
set turned_on_b = "$&v(xrow.sw18)"
set vswh_v = "$&v(vswh)"

* CHECK THE STATES
* The cell is on only if its driver put SW at VSWH, and off only if SW fell to VSWL; a lost
* driver state would read as no step.
let failed = 0
foreach turned_on $turned_on_a $turned_on_b $turned_on_c
  if $turned_on < $vswh_v - 0.01
    echo "ERROR: the cell under test did not turn on"
    let failed = failed + 1
  end
end
if $turned_off_b > 0.01
  echo "ERROR: the cell under test did not turn off"
  let failed = failed + 1
end

* FIGURES
let step_mv = 1000 * abs($vs_dump_b - $vs_out_b)
let step_0v6_mv = 1000 * ($vs_dump_a - $vs_out_a)
let step_1v2_mv = 1000 * ($vs_dump_c - $vs_out_c)
let vs_0v6_v = $vs_out_a
let vs_0v9_v = $vs_out_b
let vswh_v = $vswh_v

if failed > 0
  echo "ERROR: $&failed states failed, no figures printed"
  let stop = state_failed + 1
else
  print step_mv step_0v6_mv step_1v2_mv
  print vs_0v6_v vs_0v9_v vswh_v
end
.endc
.end
