# Rows moved by the drawn blocks

Each row below moved by more than a tenth of its margin between the whole run on commit c5bf21e,
with the floorplan's estimated wire loads and only the array drawn, and Run E, the whole run on
commit 7875ac5 with every block extracted. Figures are each row's worst over its corners, ranges
and samples.

| row | floorplan's loads | drawn blocks | share of margin moved | why |
|---|---|---|---|---|
| fullscale, 30 samples | -1.71% | +1.63% | the worst changed sign | another mismatch sample sets the worst; both lie within ±1.8% |
| power, power_budget | 26.06 uW | 28.95 uW | 12%, and power_budget missed | the drawn row puts about 10 fF on each unary cell's SW and SWB against the 3 fF estimated, and its drivers' own wiring, switched at 2.6 MS/s |
| vg_kick | 0.040 LSB | 0.049 LSB | 92% | VG couples to VCR and VFP inside the drawn bias_gen; the track order of doc/failures/vc_loop_wiring.md took it from 0.054 back under 0.05 |
| iref_pin | 40.006 nA | 40.01 nA | 13% | within the printed resolution; the pin current is set by the reference |
| swing_bias_margin | 126.2 mV | 108.8 mV | 23% | the drawn followers are four W 0.42 fingers, which the kit's models give less current at ss than one nf 4 device (doc/failures/nf_fingers_ss.md) |
| vswh_droop | 2.80 mV | 2.99 mV | 93% | the drawn row's SW and SWB wiring draws more charge from VSWH; CM now fills swing_bias's VSS plate (doc/failures/vswh_droop.md) |
| vswh_recovery, vswh_recovery_1v2 | 0.009, 0.025 LSB | 0.136, 0.113 LSB | missed | each pair's dump drain creeps up after its switch opens and couples into VS and IOUT (doc/failures/dump_drain_coupling.md) |
| off_switch | 1.8 ppm | 12.5 ppm | 11% | the drawn switches are separate W 0.42 fingers, which leak more than one nf 16 device in the models |
| supply_step, supply_rejection | 24.3 us, 0.189 LSB | 32.4 us, 0.414 LSB | 11%, 28% | the extracted bias_gen's wiring on the loop's nodes; both stay well inside |
| vc_driver_stability | 74.6 deg | 59.6 deg | missed | the wiring of FY and FH couples to MF's gate VFP (doc/failures/vc_loop_wiring.md) |
| bias_vc_cap | 29.38 pF | 29.83 pF | 72% | VC's own wiring in the drawn bias_gen and the array's straps, about 0.45 pF |
| cell_node_step | 0.79 mV | 1.20 mV | 34% | the cellnode bench's pair is a schematic, but VSWH and VCD now come from the drawn swing_bias |
| cell_node, cell_node_corners | 0.321, 0.426 V | 0.329, 0.411 V | 35%, 63% | the same, through VSWH from the drawn swing_bias; both moved toward the window's middle |
| vcd_headroom | 0.223 V | 0.201 V | 30% | VCD from the drawn swing_bias's replica |
| standby_current | 1.40 nA | 3.62 nA | 26% | the drawn row's switches and drivers leak more with EN low (3.25 nA of it) |

Run E gave no value for the wake, wake_op, model and modelfit rows, whose wake deck rang under the
trapezoidal rule (doc/failures/wake_trapezoidal_residue.md). Run F gives them on the same blocks,
and none moved by a tenth of its margin: wake 81.9 us at worst as before, the model row 0.0145 LSB
against 0.0097.
