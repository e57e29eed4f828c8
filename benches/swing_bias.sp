* swing_bias alone: its extraction, with bias_gen and all 19 drivers, steer_pairs and unit sources as schematics

* Sparse solver: with KLU the deck stalls on its first time point since the enable devices were added
.option sparse

.param lsbscale = {range}
.param iunit = {40n * (1 + 3 * lsbscale)}
.param tedge1 = 50n
.param tedge2 = 650n
.param talt = 1250n
.param tcode = {1 / 2.6meg}

* SUPPLIES
* Zero-volt sources split the supply so each block's current can be read
VDD vdd 0 {vdd}
VSUPSB vdd vddsb 0
VSUPDRV vdd vdddrv 0

* REFERENCE AND BIAS
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p
XBIAS iref range vg vc ibias bus inner en vdd 0 bias_gen
XHELPER inner bus en vdd 0 bias_helper
XD vg vg vc 0 units8
XSB ibias vswh vswl vcd en vddsb 0 swing_bias

* CODE
* Full-scale step up, full-scale step down, then 0 and 255 alternating at 2.6 MS/s. The DC value sets
* the code of an operating point; a zero-volt source in series for that held the solver to 20 ps steps.
VIN inp 0 DC 0 PWL(0 0 {tedge1} 0 {tedge1 + 1n} {vdd} {tedge2} {vdd} {tedge2 + 1n} 0
+ {talt} 0 {talt + 1n} {vdd} {talt + tcode} {vdd} {talt + tcode + 1n} 0
+ {talt + 2 * tcode} 0 {talt + 2 * tcode + 1n} {vdd} {talt + 3 * tcode} {vdd} {talt + 3 * tcode + 1n} 0
+ {talt + 4 * tcode} 0 {talt + 4 * tcode + 1n} {vdd} {talt + 5 * tcode} {vdd} {talt + 5 * tcode + 1n} 0)
VIOUT iout 0 0.6
VLSB lsbref 0 {iunit}

* CELLS
* Binary cells 1, 2, 4, 8
R1 inp in1 2k
XDRV1 in1 sw1 swb1 vswh vswl en vdddrv 0 driver weight=1
XPAIR1 vs1 sw1 swb1 iout vdd vcd 0 steer_pair weight=1
XU1 vs1 vg vc 0 unit_source
R2 inp in2 2k
XDRV2 in2 sw2 swb2 vswh vswl en vdddrv 0 driver weight=2
XPAIR2 vs2 sw2 swb2 iout vdd vcd 0 steer_pair weight=2
XU2 vs2 vg vc 0 units2
R3 inp in3 2k
XDRV3 in3 sw3 swb3 vswh vswl en vdddrv 0 driver weight=4
XPAIR3 vs3 sw3 swb3 iout vdd vcd 0 steer_pair weight=4
XU3 vs3 vg vc 0 units4
R4 inp in4 2k
XDRV4 in4 sw4 swb4 vswh vswl en vdddrv 0 driver weight=8
XPAIR4 vs4 sw4 swb4 iout vdd vcd 0 steer_pair weight=8
XU4 vs4 vg vc 0 units8

* Unary cells of 16
R5 inp in5 2k
XDRV5 in5 sw5 swb5 vswh vswl en vdddrv 0 driver weight=16
XPAIR5 vs5 sw5 swb5 iout vdd vcd 0 steer_pair weight=16
XU5 vs5 vg vc 0 units16
R6 inp in6 2k
XDRV6 in6 sw6 swb6 vswh vswl en vdddrv 0 driver weight=16
XPAIR6 vs6 sw6 swb6 iout vdd vcd 0 steer_pair weight=16
XU6 vs6 vg vc 0 units16
R7 inp in7 2k
XDRV7 in7 sw7 swb7 vswh vswl en vdddrv 0 driver weight=16
XPAIR7 vs7 sw7 swb7 iout vdd vcd 0 steer_pair weight=16
XU7 vs7 vg vc 0 units16
R8 inp in8 2k
XDRV8 in8 sw8 swb8 vswh vswl en vdddrv 0 driver weight=16
XPAIR8 vs8 sw8 swb8 iout vdd vcd 0 steer_pair weight=16
XU8 vs8 vg vc 0 units16
R9 inp in9 2k
XDRV9 in9 sw9 swb9 vswh vswl en vdddrv 0 driver weight=16
XPAIR9 vs9 sw9 swb9 iout vdd vcd 0 steer_pair weight=16
XU9 vs9 vg vc 0 units16
R10 inp in10 2k
XDRV10 in10 sw10 swb10 vswh vswl en vdddrv 0 driver weight=16
XPAIR10 vs10 sw10 swb10 iout vdd vcd 0 steer_pair weight=16
XU10 vs10 vg vc 0 units16
R11 inp in11 2k
XDRV11 in11 sw11 swb11 vswh vswl en vdddrv 0 driver weight=16
XPAIR11 vs11 sw11 swb11 iout vdd vcd 0 steer_pair weight=16
XU11 vs11 vg vc 0 units16
R12 inp in12 2k
XDRV12 in12 sw12 swb12 vswh vswl en vdddrv 0 driver weight=16
XPAIR12 vs12 sw12 swb12 iout vdd vcd 0 steer_pair weight=16
XU12 vs12 vg vc 0 units16
R13 inp in13 2k
XDRV13 in13 sw13 swb13 vswh vswl en vdddrv 0 driver weight=16
XPAIR13 vs13 sw13 swb13 iout vdd vcd 0 steer_pair weight=16
XU13 vs13 vg vc 0 units16
R14 inp in14 2k
XDRV14 in14 sw14 swb14 vswh vswl en vdddrv 0 driver weight=16
XPAIR14 vs14 sw14 swb14 iout vdd vcd 0 steer_pair weight=16
XU14 vs14 vg vc 0 units16
R15 inp in15 2k
XDRV15 in15 sw15 swb15 vswh vswl en vdddrv 0 driver weight=16
XPAIR15 vs15 sw15 swb15 iout vdd vcd 0 steer_pair weight=16
XU15 vs15 vg vc 0 units16
R16 inp in16 2k
XDRV16 in16 sw16 swb16 vswh vswl en vdddrv 0 driver weight=16
XPAIR16 vs16 sw16 swb16 iout vdd vcd 0 steer_pair weight=16
XU16 vs16 vg vc 0 units16
R17 inp in17 2k
XDRV17 in17 sw17 swb17 vswh vswl en vdddrv 0 driver weight=16
XPAIR17 vs17 sw17 swb17 iout vdd vcd 0 steer_pair weight=16
XU17 vs17 vg vc 0 units16
R18 inp in18 2k
XDRV18 in18 sw18 swb18 vswh vswl en vdddrv 0 driver weight=16
XPAIR18 vs18 sw18 swb18 iout vdd vcd 0 steer_pair weight=16
XU18 vs18 vg vc 0 units16
R19 inp in19 2k
XDRV19 in19 sw19 swb19 vswh vswl en vdddrv 0 driver weight=16
XPAIR19 vs19 sw19 swb19 iout vdd vcd 0 steer_pair weight=16
XU19 vs19 vg vc 0 units16

* ESTIMATED WIRE LOADS
* The floorplan's loads, as in stovik_core; IOUT is held by a source and needs none
CWVSWH vswh 0 200f
CWVCD vcd 0 100f
CWVG vg 0 20f
CWVC vc 0 20f
CWBUS bus 0 10f
CWIREF iref 0 10f
XW1 vs1 sw1 swb1 0 cell_wires
XW2 vs2 sw2 swb2 0 cell_wires
XW3 vs3 sw3 swb3 0 cell_wires
XW4 vs4 sw4 swb4 0 cell_wires
XW5 vs5 sw5 swb5 0 cell_wires
XW6 vs6 sw6 swb6 0 cell_wires
XW7 vs7 sw7 swb7 0 cell_wires
XW8 vs8 sw8 swb8 0 cell_wires
XW9 vs9 sw9 swb9 0 cell_wires
XW10 vs10 sw10 swb10 0 cell_wires
XW11 vs11 sw11 swb11 0 cell_wires
XW12 vs12 sw12 swb12 0 cell_wires
XW13 vs13 sw13 swb13 0 cell_wires
XW14 vs14 sw14 swb14 0 cell_wires
XW15 vs15 sw15 swb15 0 cell_wires
XW16 vs16 sw16 swb16 0 cell_wires
XW17 vs17 sw17 swb17 0 cell_wires
XW18 vs18 sw18 swb18 0 cell_wires
XW19 vs19 sw19 swb19 0 cell_wires
.subckt cell_wires vs sw swb vss
CSW sw vss 3f
CSWB swb vss 3f
CVS vs vss 2f
.ends

* UNIT GROUPS
* Separate instances, never m=, so every unit keeps its own mismatch draw
.subckt units2 top vg vc vss
XA top vg vc vss unit_source
XB top vg vc vss unit_source
.ends
.subckt units4 top vg vc vss
XA top vg vc vss units2
XB top vg vc vss units2
.ends
.subckt units8 top vg vc vss
XA top vg vc vss units4
XB top vg vc vss units4
.ends
.subckt units16 top vg vc vss
XA top vg vc vss units8
XB top vg vc vss units8
.ends

.control
set num_threads=1
* Gear integration: the trapezoidal rule rings on the current of the ideal IOUT source
option method=gear

* OPERATING POINT AT CODE 0
op
set vg_op = "$&v(vg)"
set vc_op = "$&v(vc)"
set vswh_op = "$&v(vswh)"
set vcd_op = "$&v(vcd)"
set vs_dump = "$&v(vs19)"
set isb_op = "$&i(vsupsb)"
set lsb = "$&v(lsbref)"
set iout_dc_zero = "$&i(viout)"
set vhigh = "$&v(vdd)"

* Least drain-source margin above saturation over every finger of swing_bias; benches/swing_bias.sh
* writes the probes from the netlist, since the extraction renames its devices
* SATURATION PROBES
set margin_op = "$&margin"

* TRANSIENT
save v(vswh) v(vg) v(vc) v(vs19) v(inp) i(vsupsb) i(vsupdrv) i(viout)
* The two full-scale edges only; the alternating codes serve the power figures of the system bench
tran 1n 1250n 0 1n

* START FROM THE OPERATING POINT
let start_vg = abs(v(vg)[0] - $vg_op)
let start_vc = abs(v(vc)[0] - $vc_op)
let start_vswh = abs(v(vswh)[0] - $vswh_op)
let start_max = (start_vg + start_vc + abs(start_vg - start_vc)) / 2
let bias_start_uv = 5e5 * (start_max + start_vswh + abs(start_max - start_vswh))

* Each result starts at a sentinel, because a failed measure keeps the value it had
let sentinel = -1e30
let vswh_pre1 = sentinel
let vswh_pre2 = sentinel
let vswh_min1 = sentinel
let vswh_min2 = sentinel
let vswh_100a = sentinel
let vswh_100b = sentinel
let vs_full = sentinel
let iout_full = sentinel
let iout_zero = sentinel
let iout_100a = sentinel
let iout_100b = sentinel

* FULL-SCALE EDGES
meas tran vswh_pre1 find v(vswh) at=49n
meas tran vswh_min1 min v(vswh) from=50n to=649n
meas tran vswh_100a find v(vswh) at=150n
meas tran vswh_pre2 find v(vswh) at=649n
meas tran vswh_min2 min v(vswh) from=650n to=1249n
meas tran vswh_100b find v(vswh) at=750n
meas tran vs_full find v(vs19) at=649n
meas tran iout_full avg i(viout) from=640n to=649n
meas tran iout_zero avg i(viout) from=1240n to=1249n
meas tran iout_100a avg i(viout) from=149n to=151n
meas tran iout_100b avg i(viout) from=749n to=751n

* CHECK THAT EVERY MEASURE RAN
let failed = 0
foreach name vswh_pre1 vswh_pre2 vswh_min1 vswh_min2 vswh_100a vswh_100b vs_full iout_full iout_zero iout_100a iout_100b
  if $name < -1e29
    echo "ERROR: measure $name did not run"
    let failed = failed + 1
  end
end

* OPERATING POINT AT CODE 255
* The output error after an edge is judged against the operating points, because VC now recovers over
* microseconds and a value read later in the same transient would hide its tail. Each operating point
* at code 255 follows its transient, so that every transient starts from code 0.
alter VIN dc=$vhigh
op
set iout_dc_full = "$&i(viout)"
alter VIN dc=0
setplot tran1

* FIGURES
let droop1 = vswh_pre1 - vswh_min1
let droop2 = vswh_pre2 - vswh_min2
let droop_worst = (droop1 + droop2 + abs(droop1 - droop2)) / 2
let droop_mv = 500 * (droop_worst + abs(droop_worst))
let err1 = abs(vswh_pre1 - vswh_100a)
let err2 = abs(vswh_pre1 - vswh_100b)
let vswh_err_100ns_mv = 500 * (err1 + err2 + abs(err1 - err2))
let ierr1 = abs(iout_100a - ($iout_dc_full))
let ierr2 = abs(iout_100b - ($iout_dc_zero))
let iout_err_100ns_lsb = (ierr1 + ierr2 + abs(ierr1 - ierr2)) / 2 / $lsb
let off_ppm = 1e6 * abs(iout_zero / iout_full)
let vswh = $vswh_op
let vcd = $vcd_op
let vs = vs_full
let vs_code0 = $vs_dump
let margin_mv = 1000 * $margin_op
let i_swing_dc_ua = 1e6 * $isb_op

if failed > 0
  echo "ERROR: $&failed measures failed, no figures printed"
  let stop = measure_failed + 1
else
  print vswh vcd vs vs_code0 margin_mv
  print droop_mv vswh_err_100ns_mv iout_err_100ns_lsb off_ppm
  print i_swing_dc_ua bias_start_uv
end
if bias_start_uv > 100
  echo "ERROR: transient did not start from the operating point"
  let stop = bias_start_failed + 1
end

.endc

.end
