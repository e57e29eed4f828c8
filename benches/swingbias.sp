* swingbias: swing_bias and bias_gen loaded by all 19 drivers, their steer_pairs and the 255 unit sources

.param lsbscale = {range}
.param iunit = {40n * (1 + 3 * lsbscale)}
.param tedge1 = 50n
.param tedge2 = 650n

* SUPPLIES
* A zero-volt source splits off swing_bias's supply, whose current the operating point reads
VDD vdd 0 {vdd}
VSUPSB vdd vddsb 0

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
* Full-scale step up, then full-scale step down. The DC value sets the code of an operating point; a
* zero-volt source in series for that held the solver to 20 ps steps.
VIN inp 0 DC 0 PWL(0 0 {tedge1} 0 {tedge1 + 1n} {vdd} {tedge2} {vdd} {tedge2 + 1n} 0)
VIOUT iout 0 0.6
VLSB lsbref 0 {iunit}

* CELLS
* The switch row with a group of units under each cell; its drivers and its dump node take VDD
R1 inp in1 2k
R2 inp in2 2k
R3 inp in3 2k
R4 inp in4 2k
R5 inp in5 2k
R6 inp in6 2k
R7 inp in7 2k
R8 inp in8 2k
R9 inp in9 2k
R10 inp in10 2k
R11 inp in11 2k
R12 inp in12 2k
R13 inp in13 2k
R14 inp in14 2k
R15 inp in15 2k
R16 inp in16 2k
R17 inp in17 2k
R18 inp in18 2k
R19 inp in19 2k
XROW vs1 vs2 vs3 vs4 vs5 vs6 vs7 vs8 vs9 vs10 vs11 vs12 vs13 vs14 vs15 vs16 vs17 vs18 vs19
+ in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 iout vswh vswl vcd en vdd 0 switch_row
XU1 vs1 vg vc 0 unit_source
XU2 vs2 vg vc 0 units2
XU3 vs3 vg vc 0 units4
XU4 vs4 vg vc 0 units8
XU5 vs5 vg vc 0 units16
XU6 vs6 vg vc 0 units16
XU7 vs7 vg vc 0 units16
XU8 vs8 vg vc 0 units16
XU9 vs9 vg vc 0 units16
XU10 vs10 vg vc 0 units16
XU11 vs11 vg vc 0 units16
XU12 vs12 vg vc 0 units16
XU13 vs13 vg vc 0 units16
XU14 vs14 vg vc 0 units16
XU15 vs15 vg vc 0 units16
XU16 vs16 vg vc 0 units16
XU17 vs17 vg vc 0 units16
XU18 vs18 vg vc 0 units16
XU19 vs19 vg vc 0 units16

* WIRE LOADS BETWEEN BLOCKS
* As in stovik_core, from the assembled core's extraction; IOUT is held by a source and needs none
CWVSWH vswh 0 260f
CWVCD vcd 0 25f
CWVSWL vswl 0 10f
CWVG vg 0 60f
CWVC vc 0 75f
CWIBIAS ibias 0 50f
CWBUS bus 0 2f
CWIREF iref 0 3f
CWVS1 vs1 0 14f
CWVS2 vs2 0 14f
CWVS3 vs3 0 14f
CWVS4 vs4 0 14f
CWVS5 vs5 0 14f
CWVS6 vs6 0 14f
CWVS7 vs7 0 14f
CWVS8 vs8 0 14f
CWVS9 vs9 0 14f
CWVS10 vs10 0 14f
CWVS11 vs11 0 14f
CWVS12 vs12 0 14f
CWVS13 vs13 0 14f
CWVS14 vs14 0 14f
CWVS15 vs15 0 14f
CWVS16 vs16 0 14f
CWVS17 vs17 0 14f
CWVS18 vs18 0 14f
CWVS19 vs19 0 14f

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

* Least drain-source margin above saturation over every finger of swing_bias, decoupling and enable
* devices excluded; benches/swing_bias.sh writes the probes from the netlist, since an extraction
* renames its devices
* SATURATION PROBES
set margin_op = "$&margin"

* TRANSIENT
save v(vswh) v(vg) v(vc) v(vs19) v(inp) i(viout)
tran 1n 1249.5n 0 1n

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

* SECOND RUN WITH IOUT AT 1.2 V
* The cell nodes step the other way at 1.2 V, above the dump side near 0.9 V.
alter VIOUT dc=1.2
op
set iout_dc_zero2 = "$&i(viout)"
set vg_op2 = "$&v(vg)"
set vc_op2 = "$&v(vc)"
save v(vg) v(vc) i(viout)
tran 1n 800n 0 1n
let start2_vg = abs(v(vg)[0] - $vg_op2)
let start2_vc = abs(v(vc)[0] - $vc_op2)
let start2_uv = 5e5 * (start2_vg + start2_vc + abs(start2_vg - start2_vc))
let sentinel = -1e30
let iout_100a = sentinel
let iout_100b = sentinel
meas tran iout_100a avg i(viout) from=149n to=151n
meas tran iout_100b avg i(viout) from=749n to=751n
let failed = 0
foreach name iout_100a iout_100b
  if $name < -1e29
    echo "ERROR: measure $name at 1.2 V did not run"
    let failed = failed + 1
  end
end
set failed2 = "$&failed"
set start2 = "$&start2_uv"
set iout_100a2 = "$&iout_100a"
set iout_100b2 = "$&iout_100b"

* The operating point opens a plot of its own, so the figure is made from shell variables there.
alter VIN dc=$vhigh
op
set iout_dc_full2 = "$&i(viout)"
let ierr1 = abs(($iout_100a2) - ($iout_dc_full2))
let ierr2 = abs(($iout_100b2) - ($iout_dc_zero2))
let iout_err_100ns_1v2_lsb = (ierr1 + ierr2 + abs(ierr1 - ierr2)) / 2 / $lsb
if $failed2 > 0
  echo "ERROR: $failed2 measures failed at 1.2 V, no figure printed"
  let stop = measure_failed + 1
else
  print iout_err_100ns_1v2_lsb
end
if $start2 > 100
  echo "ERROR: transient at 1.2 V did not start from the operating point"
  let stop = bias_start_failed + 1
end
.endc

.end
