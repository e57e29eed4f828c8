Stovik cellnode: a 16-unit cell node in its output and dump states, the other 18 cells on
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

* CELL UNDER TEST
* Its driver holds SW and SWB at the rails from a static input, so both states come from one netlist
* and one mismatch draw.
VIN inp 0 0
RIN inp in 2k
xdrv in sw swb vswh vswl en vdd 0 driver weight=16
xpair18 vs18 sw swb iout vdd vcd 0 steer_pair weight=16

* OTHER CELLS, ON
xpair0 vs0 vswh vswl iout vdd vcd 0 steer_pair weight=1
xpair1 vs1 vswh vswl iout vdd vcd 0 steer_pair weight=2
xpair2 vs2 vswh vswl iout vdd vcd 0 steer_pair weight=4
xpair3 vs3 vswh vswl iout vdd vcd 0 steer_pair weight=8
xpair4 vs4 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair5 vs5 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair6 vs6 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair7 vs7 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair8 vs8 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair9 vs9 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair10 vs10 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair11 vs11 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair12 vs12 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair13 vs13 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair14 vs14 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair15 vs15 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair16 vs16 vswh vswl iout vdd vcd 0 steer_pair weight=16
xpair17 vs17 vswh vswl iout vdd vcd 0 steer_pair weight=16

* OUTPUT
VIOUT iout 0 0.9

* MISMATCH FLAG
* The kit's mismatch switch as a node: a mismatch sample takes only the point that the sampled
* window row reads
VMISMATCH mismatch 0 {MC_MM_SWITCH}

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
set turned_on_a = "$&v(sw)"
set vswh_a = "$&v(vswh)"
set sampled = "$&v(mismatch)"

if $sampled > 0.5
  if $turned_on_a < $vswh_a - 0.01
    echo "ERROR: the cell under test did not turn on, no figures printed"
    let stop = state_failed + 1
  else
    let vs_v = $vs_out_a
    print vs_v
  end
else

  * IOUT AT 1.2 V
  alter viout = 1.2
  alter vin = 0
  op
  set vs_dump_c = "$&v(vs18)"
  alter vin = $vdd_v
  op
  set vs_out_c = "$&v(vs18)"
  set turned_on_c = "$&v(sw)"

  * IOUT AT 0.9 V
  alter viout = 0.9
  alter vin = 0
  op
  set vs_dump_b = "$&v(vs18)"
  set dd_dump = "$&v(xpair18.dd)"
  alter vin = $vdd_v
  op
  set vs_out_b = "$&v(vs18)"
  set turned_on_b = "$&v(sw)"
  set vcd_v = "$&v(vcd)"
  set vswh_v = "$&v(vswh)"
  set vswl_v = "$&v(vswl)"

  * CHECK THE STATES
  * The cell is on only if its driver put SW at VSWH; a lost driver state would read as no step.
  let failed = 0
  foreach turned_on $turned_on_a $turned_on_b $turned_on_c
    if $turned_on < $vswh_v - 0.01
      echo "ERROR: the cell under test did not turn on"
      let failed = failed + 1
    end
  end

  * FIGURES
  let step_mv = 1000 * abs($vs_dump_b - $vs_out_b)
  let step_0v6_mv = 1000 * ($vs_dump_a - $vs_out_a)
  let step_1v2_mv = 1000 * ($vs_dump_c - $vs_out_c)
  let vs_v = $vs_out_a
  let vs_0v9_v = $vs_out_b
  let vswh_v = $vswh_v
  let vcd_v = $vcd_v
  let dd_v = $dd_dump
  let vcd_margin_v = $vdd_v - $vcd_v

  if failed > 0
    echo "ERROR: $&failed states failed, no figures printed"
    let stop = state_failed + 1
  else
    print step_mv step_0v6_mv step_1v2_mv
    print vs_v vs_0v9_v vswh_v vcd_v dd_v vcd_margin_v
  end
end
.endc
.end
