* driver: one weight-16 driver, its steer_pair and 16 unit sources, biased by bias_gen and swing_bias

* Sparse solver: with KLU the typical corner stops on a too-small timestep at the last edge
.option sparse

VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
VEN enpin 0 {vdd}
REN enpin en 2k

* REFERENCE AND BIAS
IREF iref 0 40n
RREF iref 0 50G
CREF iref 0 1p
XBIAS iref range vg vc ibias bus inner en vdd 0 bias_gen
XHELPER inner bus en vdd 0 bias_helper
XD1 vg vg vc 0 unit_source
XD2 vg vg vc 0 unit_source
XD3 vg vg vc 0 unit_source
XD4 vg vg vc 0 unit_source
XD5 vg vg vc 0 unit_source
XD6 vg vg vc 0 unit_source
XD7 vg vg vc 0 unit_source
XD8 vg vg vc 0 unit_source
XSB ibias vswh vswl vcd en vdd 0 swing_bias

* REST OF THE ARRAY
* The other 239 units as 239/263 of the extracted array's load: 63 pF on VG and 2.6 pF on VC at tt,
* low range (AC admittance of the extracted unit_array, wires included).
CVG vg 0 57p
CVC vc 0 2.3p

* CELL
VIN inp 0 PULSE(0 {vdd} 20n 1n 1n 99n 200n)
RIN inp in 2k
XDRV in sw swb vswh vswl en vdd 0 driver weight=16
XPAIR vs sw swb iout vdd vcd 0 steer_pair weight=16
VIOUT iout 0 0.6
XU1 vs vg vc 0 unit_source
XU2 vs vg vc 0 unit_source
XU3 vs vg vc 0 unit_source
XU4 vs vg vc 0 unit_source
XU5 vs vg vc 0 unit_source
XU6 vs vg vc 0 unit_source
XU7 vs vg vc 0 unit_source
XU8 vs vg vc 0 unit_source
XU9 vs vg vc 0 unit_source
XU10 vs vg vc 0 unit_source
XU11 vs vg vc 0 unit_source
XU12 vs vg vc 0 unit_source
XU13 vs vg vc 0 unit_source
XU14 vs vg vc 0 unit_source
XU15 vs vg vc 0 unit_source
XU16 vs vg vc 0 unit_source

.control
set num_threads=1
op
set vg_op = "$&v(vg)"
set vc_op = "$&v(vc)"
set vswh_op = "$&v(vswh)"
set mid_op = "$&v(xu1.mid)"

save v(in) v(sw) v(swb) v(vs) v(vswh) v(vswl) v(vg) v(vc)
save @m.xdrv.xmusw.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdrv.xmusw.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdrv.xmuswb.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdrv.xmuswb.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xdrv.xmdsw.msky130_fd_pr__nfet_01v8[vgs] @m.xdrv.xmdsw.msky130_fd_pr__nfet_01v8[vth]
save @m.xdrv.xmdswb.msky130_fd_pr__nfet_01v8[vgs] @m.xdrv.xmdswb.msky130_fd_pr__nfet_01v8[vth]
tran 10p 220n 0 20p

* START FROM THE OPERATING POINT
let start_vg = abs(v(vg)[0] - $vg_op)
let start_vc = abs(v(vc)[0] - $vc_op)
let start_vswh = abs(v(vswh)[0] - $vswh_op)
let start_max = (start_vg + start_vc + abs(start_vg - start_vc)) / 2
let bias_start_uv = 5e5 * (start_max + start_vswh + abs(start_max - start_vswh))

* Each result starts at a sentinel, because a failed measure keeps the value it had
let sentinel = -1e30
let vswh_pre = sentinel
let vswl_pre = sentinel
let vs_pre = sentinel
let vs_mid = sentinel
let vs_end = sentinel
let t_swr = sentinel
let t_swf = sentinel
let t_swbr = sentinel
let t_swbf = sentinel
let vs_min1 = sentinel
let vs_min2 = sentinel
let t_x1 = sentinel
let t_x2 = sentinel
let v_x1 = sentinel
let v_x2 = sentinel
let vh_x1 = sentinel
let vh_x2 = sentinel
let ovu_sw = sentinel
let ovu_swb = sentinel
let ovd_sw = sentinel
let ovd_swb = sentinel

* RAIL LEVELS BEFORE THE FIRST EDGE
meas tran vswh_pre find v(vswh) at=19n
meas tran vswl_pre find v(vswl) at=19n
let swing = vswh_pre - vswl_pre
let lo = vswl_pre + 0.1 * swing
let hi = vswl_pre + 0.9 * swing

* EDGES, 10 TO 90 PERCENT
meas tran t_swr trig v(sw) val=lo rise=1 targ v(sw) val=hi rise=1
meas tran t_swf trig v(sw) val=hi fall=1 targ v(sw) val=lo fall=1
meas tran t_swbr trig v(swb) val=lo rise=1 targ v(swb) val=hi rise=1
meas tran t_swbf trig v(swb) val=hi fall=1 targ v(swb) val=lo fall=1

* CROSSING OF SW AND SWB
meas tran t_x1 when v(sw)=v(swb) cross=1 from=20n to=60n
meas tran t_x2 when v(sw)=v(swb) cross=1 from=120n to=160n
meas tran v_x1 find v(sw) at=t_x1
meas tran v_x2 find v(sw) at=t_x2
meas tran vh_x1 find v(vswh) at=t_x1
meas tran vh_x2 find v(vswh) at=t_x2

* CELL NODE, against the lower of its settled levels on either side of each edge
meas tran vs_pre find v(vs) at=19n
meas tran vs_mid find v(vs) at=119n
meas tran vs_end find v(vs) at=219n
meas tran vs_min1 min v(vs) from=20n to=119n
meas tran vs_min2 min v(vs) from=120n to=219n

* OUTPUT DEVICES FULLY ON, 10 NS AFTER EACH EDGE
let ovu_sw_t = @m.xdrv.xmusw.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xdrv.xmusw.msky130_fd_pr__pfet_01v8_lvt[vth]
let ovu_swb_t = @m.xdrv.xmuswb.msky130_fd_pr__pfet_01v8_lvt[vgs] - @m.xdrv.xmuswb.msky130_fd_pr__pfet_01v8_lvt[vth]
let ovd_sw_t = @m.xdrv.xmdsw.msky130_fd_pr__nfet_01v8[vgs] - @m.xdrv.xmdsw.msky130_fd_pr__nfet_01v8[vth]
let ovd_swb_t = @m.xdrv.xmdswb.msky130_fd_pr__nfet_01v8[vgs] - @m.xdrv.xmdswb.msky130_fd_pr__nfet_01v8[vth]
meas tran ovu_sw find ovu_sw_t at=30n
meas tran ovd_swb find ovd_swb_t at=30n
meas tran ovu_swb find ovu_swb_t at=130n
meas tran ovd_sw find ovd_sw_t at=130n

* CHECK THAT EVERY MEASURE RAN
let failed = 0
foreach name vswh_pre vswl_pre t_swr t_swf t_swbr t_swbf t_x1 t_x2 v_x1 v_x2 vh_x1 vh_x2 vs_pre vs_mid vs_end vs_min1 vs_min2 ovu_sw ovu_swb ovd_sw ovd_swb
  if $name < -1e29
    echo "ERROR: measure $name did not run"
    let failed = failed + 1
  end
end

* FIGURES
let ov_up_v = (ovu_sw + ovu_swb - abs(ovu_sw - ovu_swb)) / 2
let ov_down_v = (ovd_sw + ovd_swb - abs(ovd_sw - ovd_swb)) / 2
let sw_rise_ns = t_swr * 1e9
let sw_fall_ns = t_swf * 1e9
let swb_rise_ns = t_swbr * 1e9
let swb_fall_ns = t_swbf * 1e9
let cross1 = abs(vh_x1 - v_x1)
let cross2 = abs(vh_x2 - v_x2)
let cross_below_vswh_mv = 500 * (cross1 + cross2 + abs(cross1 - cross2))
let dip1 = (vs_pre + vs_mid - abs(vs_pre - vs_mid)) / 2 - vs_min1
let dip2 = (vs_mid + vs_end - abs(vs_mid - vs_end)) / 2 - vs_min2
let dip_worst = (dip1 + dip2 + abs(dip1 - dip2)) / 2
let vs_dip_mv = 500 * (dip_worst + abs(dip_worst))
let vs_v = vs_mid
let vswh_v = vswh_pre
let mid_v = $mid_op

if failed > 0
  echo "ERROR: $&failed measures failed, no figures printed"
  let stop = measure_failed + 1
else
  print ov_up_v ov_down_v
  print sw_rise_ns sw_fall_ns swb_rise_ns swb_fall_ns
  print cross_below_vswh_mv vs_dip_mv
  print vswh_v vs_v mid_v bias_start_uv
end
if bias_start_uv > 100
  echo "ERROR: transient did not start from the operating point"
  let stop = bias_start_failed + 1
end
.endc

.end
