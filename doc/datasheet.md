# Stovik datasheet

Stovik is an 8-bit segmented current-steering sink DAC for SKY130, placed inside a sensor-interface
microcontroller to null each sensor's bias offset. It sinks a programmed current from the sensor node
into IOUT, with a full scale of 10.2 uA (40 nA LSB) or 40.8 uA (160 nA LSB) chosen by RANGE, set from
a 40 nA reference current. The four MSBs drive 15 unary cells of 16 units, the four LSBs binary cells
of 1, 2, 4 and 8 units, and every unit is one subthreshold nfet_01v8 source under a cascode. The DAC
has no trim, so every figure below is untrimmed.

The delivered cell is stovik_top (spice/stovik_top.spice, symbol xschem/stovik_top.sym). It joins
the analog core stovik_core to the routed register and decoder, typed out as the kit's standard cells
by spice/gates_to_spice.py.

## Pins

| pin | direction | range | note |
|---|---|---|---|
| D[7:0] | input | 0 or VDDD | code, sampled on the rising edge of CLK |
| CLK | input | 0 or VDDD, up to 2.6 MHz | |
| RST_N | input | 0 or VDDD | active low, asserts at once and releases on a clock edge |
| VDDD, VSSD | supply | as VDD | register and decoder, kept apart from VDD |
| VDD | supply | 1.62 to 1.98 V | analog supply: dump path, bias, rails and drivers |
| VSS | ground | 0 V | |
| IOUT | analog sink | 0.6 to 1.2 V | 0 to 10.2 uA or 0 to 40.8 uA |
| IREF | analog | 40 nA | drawn out of the pin by a reference of 50 GOhm or more and 0 to 3 pF; a common-gate input holds the pin at 0.22 to 0.28 V with nominal devices over the corners, and mismatch moves it beyond that range, so the reference needs margin on either side; at VSS while EN is low |
| RANGE | input | 0 or VDD | 0 gives a 40 nA LSB and 1 a 160 nA LSB, changed only while the DAC is idle |
| EN | input | 0 or VDD | 1 runs the DAC, 0 is standby; the register keeps its code |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IOUT voltage | 0.6 | 0.9 | 1.2 | V |
| reference current out of IREF | | 40 | | nA |
| reference output resistance | 50 | | | GOhm |
| reference capacitance at IREF | 0 | 1 | 3 | pF |
| IREF pin voltage with nominal devices over the corners; mismatch moves it further, so the reference's compliance needs margin on either side | 0.22 | 0.25 | 0.28 | V |
| VDD less VDDD | | 0 | 0.1 | V |
| code update rate | | | 2.6 | MS/s |

Every figure is taken with the specification's load on IOUT (0.9 V through 5 kOhm, 2 pF at the pin)
or with IOUT held at 0.9 V, as each bench says, and with the bench reference of 40 nA, 50 GOhm and
1 pF. The analog blocks are corner-simulated at tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, passives
high) and fast (ff, 1.98 V, 70 C, passives low).

The code reaches the drivers' first inverters on VDD at the logic's levels, so VDDD must not sit
more than 0.1 V below VDD. The domains bench (code 255, `signoff sim signoff/stovik.toml domains
--corner slow,tt,fast` on the circuits of commit ed86097, schematic blocks, extracted array) gives the extra
current from VDD:

| VDDD against VDD | corner | extra current from VDD | full-scale shift |
|---|---|---|---|
| 0.1 V below | fast (VDD 1.98 V, 70 C) | 0.99 uA | under 1e-7 LSB |
| 0.36 V below (1.62 V) | fast | 31.8 uA | under 1e-7 LSB |
| 0.36 V above (1.98 V) | slow (VDD 1.62 V, 0 C) | under 1 pA | under 1e-7 LSB |

## Timing

The logic samples D on the rising edge of CLK and every cell switches on that same edge, so a code
reaches IOUT one edge after it is presented. IOUT settles to 0.5 LSB within the settling time below,
counted from the clock edge.

RST_N low clears the register at once and steers every cell to the dump (code 0). The release passes
a two-stage synchroniser: after RST_N rises, the first two rising edges are ignored and the third is
the first that loads D. A controller that programs one code after reset must give three clock pulses.

| quantity | value | unit | note |
|---|---|---|---|
| code period | 384.6 (min) | ns | 2.6 MS/s |
| latency | 1 | clock edge | D sampled and loaded on the same rising edge |
| edges ignored after RST_N rises | 2 | | the third rising edge loads D |
| full-scale settling to 0.5 LSB, from the clock edge | 86.2 (max) | ns | Run A, slow, low range |
| worst setup and hold slack of the routed logic, 5% derate | 359.7 and 0.112 (min) | ns | Run A, setup at slow, hold at fast |
| clock to cell driver input, routed logic | 1.96 (max) | ns | Run A, slow |
| highest clock at which the routed logic closes | 40.1 | MHz | Run A, slow |

## Enable, power-up and wake

EN low puts the DAC in standby (doc/enable.md). The bias, the rails and their followers are off, VG
and VC are pulled to VSS so IOUT sinks nothing, SW and SWB are held low, and the IREF pin is held at
VSS, so the reference's current then flows from VSS and the reference must tolerate its pin there.
The register and decoder on VDDD are not touched and keep their code. EN high starts the bias as a
power-up does.

| quantity | value | unit | note |
|---|---|---|---|
| current from VDD, EN low | 3.615 (max) | nA | Run E, fast, high range, the worse of codes 255 and 0 |
| IOUT leakage at 1.2 V, EN low | 0.0152 (max) | LSB | Run E, fast, low range, the worse of codes 255 and 0 |
| full scale within 0.5 LSB after EN rises | 81.9 (max) | us | Run F, fast, low range |
| full scale within 0.5 LSB after power-up | 104 (max) | us | Run A, fast, low range |
| peak over full scale at code 255, after EN rises | 4502 (max) | LSB | Run F, fast, high range |
| peak over full scale at code 255, after power-up | 1432 (max) | LSB | Run A, slow, high range |

The kit's junction models carry almost no leakage from the n-wells and the deep n-well to the
substrate, so the standby current leaves the wells out.

While the bias comes up, every cell that is on sinks several times its final current: at code 255
the output peaks at hundreds to thousands of LSB over full scale before it settles. To keep IOUT at
zero through a power-up or a wake, hold RST_N low, or load code 0, until the times above have
passed; with every cell steered to the dump, the bias comes up without reaching the pin. The wake
deck run once with its code inputs on VSS (fast, high range, commit 2c20842, outside CI) kept IOUT
within 46 nA (0.29 LSB) of zero throughout, the most while VSWH comes up, beside a 0.06 fC spike at
the EN edge. A code loaded while EN is low appears at the output once EN has been high for the wake
time.

## Results

### Runs

| run | command | configuration | netlist |
|---|---|---|---|
| A | `.ci/run` on a clean clone of commit 9f97f4f (whole `signoff run`) | signoff/stovik.toml | unit_array extracted from the Magic layout (capacitance only), the other blocks schematic netlists with junction areas, the floorplan's wire loads in stovik_core; the flow, logic and model benches as in their rows |
| B | the same `.ci/run` | signoff/unit_array.toml | unit_array extracted |
| C | `signoff sim signoff/stovik.toml top --corner tt --at range=0,1 -j 2`, commit 3753c93 | signoff/stovik.toml | as A, before the common-gate input, the VC driver and the enable pin |
| D | `make noise`, commit 9f97f4f | signoff/stovik.toml | as A |
| E | `.ci/run` on a clean clone of commit 7875ac5 (whole `signoff run` of every configuration) | signoff/stovik.toml and the configurations of the drawn blocks and the core | every block extracted from its Magic layout (capacitance only), joined by stovik_core.spice with the wire loads between blocks from the assembled core; benches of one pair, driver or unit alone on their schematics |
| F | `signoff sim signoff/stovik.toml wake modelfit model -j 8`, commit 5f19d3a | signoff/stovik.toml | as E, with the wake deck on Gear integration |

### Every row on the drawn blocks

Each row's worst figure over its corners, ranges and samples in Run E, typed out by
`doc/plots.py tables` from the run's folder. A row marked open stands in signoff/pending with its
cause; a row without a figure gave no value.

| row | bench | limit | worst | unit | where | netlist | status |
|---|---|---|---|---|---|---|---|
| dnl | linearity | ≤ 0.5 | 0.2193 | LSB | slow range=0 temp=0 sample 54 | extracted blocks | met |
| inl | linearity | ≤ 0.75 | 0.3416 | LSB | slow range=0 temp=0 sample 41 | extracted blocks | met |
| inl_stretch | linearity | ≤ 0.5 | 0.3416 | LSB | slow range=0 temp=0 sample 41 | extracted blocks | met (stretch) |
| fullscale | fullscale | -5 to 5 | 1.627 | % | tt range=0 sample 4 | extracted blocks | met |
| settling | settling | ≤ 150 | 88.72 | ns | slow range=0 | extracted blocks | met |
| settling_stretch | settling | ≤ 100 | 88.72 | ns | slow range=0 | extracted blocks | met (stretch) |
| update | update | ≤ 1 | 0.127 | LSB | slow range=0 | extracted blocks | met |
| impedance | impedance | ≤ 1 | 0.009972 | LSB | slow range=0 | extracted blocks | met |
| power | power | ≤ 50 | 28.95 | uW | tt range=0 | extracted blocks | met |
| function_typical | function | ≤ 0.5 | 0.001579 | LSB | tt range=0 | extracted blocks | met |
| function | function | ≤ 0.5 | 0.00269 | LSB | slow range=1 | extracted blocks | met |
| bias_stability | stability | ≥ 60 | 73.71 | deg | slow range=0 | extracted blocks | met |
| bias_startup | startup | ≤ 500 | 111.9 | us | fast range=0 | extracted blocks | met |
| bias_startup_stretch | startup | ≤ 300 | 111.9 | us | fast range=0 | extracted blocks | met (stretch) |
| model | model | ≤ 0.25 | | LSB | | | not measured in this run |
| logic_bench | logic | ≤ 0 | 0 |  | tt | model | met |
| logic_reset | logic | ≤ 0 | 0 |  | tt | model | met |
| flow_violations | flow | ≤ 0 | 0 |  | tt | routed gates | met |
| flow_slack_slow | flow | ≥ 0 | 0.7861 | ns | tt | routed gates | met |
| flow_slack_fast | flow | ≥ 0 | 0.1116 | ns | tt | routed gates | met |
| settling_vg_start | settling | ≤ 100 | 0.3311 | uV | slow range=1 | extracted blocks | met |
| settling_vc_start | settling | ≤ 100 | 0.4674 | uV | fast range=0 | extracted blocks | met |
| update_vg_start | update | ≤ 100 | 0.3311 | uV | slow range=1 | extracted blocks | met |
| function_vg_start | function | ≤ 100 | 0.3311 | uV | slow range=1 | extracted blocks | met |
| power_vg_start | power | ≤ 100 | 0.2773 | uV | tt range=0 | extracted blocks | met |
| update_vc_start | update | ≤ 100 | 0.4674 | uV | fast range=0 | extracted blocks | met |
| function_vc_start | function | ≤ 100 | 0.4673 | uV | fast range=0 | extracted blocks | met |
| power_vc_start | power | ≤ 100 | 0.001016 | uV | tt range=0 | extracted blocks | met |
| settling_op | settling | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| update_op | update | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| function_op | function | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| power_budget | power | ≤ 28 | 28.95 | uW | tt range=0 | extracted blocks | missed |
| power_op | power | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| vg_kick | settling | ≤ 0.05 | 0.04927 | LSB | slow range=1 | extracted blocks | met |
| iref_pin | fullscale | 39.96 to 40.04 | 40.01 | nA | fast range=0 | extracted blocks | met |
| fullscale_nominal | fullscale | -5 to 5 | 0.04645 | % | fast range=0 | extracted blocks | met |
| code0 | fullscale | ≤ 0.1 | 0.005914 | LSB | fast range=0 | extracted blocks | met |
| unit_sigma | unit | ≤ 0.015 | 0.01353 |  | slow range=0 temp=0, sigma/mean of 200 samples | extracted blocks | met |
| driver_pullup_overdrive | driver | ≥ 0.15 | 0.3851 | V | slow range=0 | extracted blocks | met |
| driver_pulldown_overdrive | driver | ≥ 0.15 | 0.8067 | V | slow range=1 | extracted blocks | met |
| driver_crossing | driver | ≤ 50 | 5.957 | mV | fast range=0 | extracted blocks | met |
| driver_vs_dip | driver | ≤ 30 | 2.775 | mV | fast range=0 | extracted blocks | met |
| driver_start | driver | ≤ 100 | 0.4974 | uV | slow range=0 | extracted blocks | met |
| swing_bias_margin | swingbias | ≥ 50 | 108.8 | mV | slow range=1 | extracted blocks | met |
| vswh_droop | swingbias | ≤ 3 | 2.987 | mV | fast range=1 | extracted blocks | met |
| vswh_recovery | swingbias | ≤ 0.1 | 0.1358 | LSB | fast range=0 | extracted blocks | missed |
| vswh_recovery_1v2 | swingbias | ≤ 0.1 | 0.1125 | LSB | fast range=0 | extracted blocks | missed |
| off_switch | swingbias | ≤ 100 | 12.49 | ppm | fast range=0 | extracted blocks | met |
| swingbias_start | swingbias | ≤ 100 | 0.4261 | uV | fast range=0 | extracted blocks | met |
| range_step | rangestep | ≤ 100000 | 5.306e+04 | ns | fast range=1 | extracted blocks | met |
| supply_step | supplystep | ≤ 100000 | 3.235e+04 | ns | fast range=0 | extracted blocks | met |
| supply_rejection | rejection | ≤ 1 | 0.4136 | LSB | slow range=1 | extracted blocks | met |
| bias_stability_open | stability | ≥ 60 | 76.82 | deg | slow cref=0 range=0 | extracted blocks | met |
| bias_stability_cref_max | stability | ≥ 60 | 68.19 | deg | slow cref=3p range=0 | extracted blocks | met |
| bias_vg_cap | bias | ≤ 60 | 55.69 | pF | slow | extracted blocks | met |
| vc_driver_stability | vcloop | ≥ 60 | 59.63 | deg | tt range=1 | extracted blocks | missed |
| bias_vc_cap | bias | ≤ 30 | 29.83 | pF | slow | extracted blocks | met |
| cell_node_step | cellnode | ≤ 2 | 1.198 | mV | fast range=0 | extracted blocks | met |
| cell_node | cellnode | 0.3 to 0.45 | 0.329 | V | slow range=1 sample 6 | extracted blocks | met |
| cell_node_corners | cellnode | 0.3 to 0.45 | 0.4105 | V | fast range=0 | extracted blocks | met |
| vcd_headroom | cellnode | ≥ 0.15 | 0.2011 | V | slow range=1 | extracted blocks | met |
| top_held | top | ≤ 1 | 0.01325 | LSB | tt range=0 | extracted blocks | met |
| top_vg_start | top | ≤ 100 | 0.2773 | uV | tt range=0 | extracted blocks | met |
| top_op | top | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| modelfit_dnl | modelfit | ≤ 0.5 | | LSB | | | not measured in this run |
| modelfit_inl | modelfit | ≤ 0.75 | | LSB | | | not measured in this run |
| modelfit_fullscale_low | modelfit | -5 to 5 | | % | | | not measured in this run |
| modelfit_fullscale_high | modelfit | -5 to 5 | | % | | | not measured in this run |
| modelfit_op | modelfit | ≤ 0 | |  | | | not measured in this run |
| modelfit_vg_start | modelfit | ≤ 100 | | uV | | | not measured in this run |
| flow_magic_drc | flow | ≤ 0 | 0 |  | tt | routed gates | met |
| standby_current | standby | ≤ 10 | 3.615 | nA | fast range=1 | extracted blocks | met |
| standby_iout_leakage | standby | ≤ 0.1 | 0.01522 | LSB | fast range=0 | extracted blocks | met |
| wake | wake | ≤ 300 | | us | | | not measured in this run |
| standby_iref_pin | standby | -50 to 50 | -0.4145 | mV | tt range=0 | extracted blocks | met |
| standby_op | standby | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |
| wake_op | wake | ≤ 0 | |  | | | not measured in this run |

Run E gave no value for the wake, wake_op, model and modelfit rows: the wake deck's reading rang
under the trapezoidal rule (doc/failures/wake_trapezoidal_residue.md), and the model benches take
their wake time from it. Run F gives them, with the row wake_tail_step that guards that reading,
typed from signoff's table of the run:

| row | bench | limit | worst | unit | where | netlist | status |
|---|---|---|---|---|---|---|---|
| model | model | ≤ 0.25 | 0.01448 | LSB | tt | model | met |
| modelfit_dnl | modelfit | ≤ 0.5 | 0.0002103 | LSB | fast | extracted blocks | met |
| modelfit_inl | modelfit | ≤ 0.75 | 0.0001972 | LSB | fast | extracted blocks | met |
| modelfit_fullscale_low | modelfit | -5 to 5 | 0.04273 | % | fast | extracted blocks | met |
| modelfit_fullscale_high | modelfit | -5 to 5 | 0.0344 | % | fast | extracted blocks | met |
| modelfit_op | modelfit | ≤ 0 | 0 |  | tt | extracted blocks | met |
| modelfit_vg_start | modelfit | ≤ 100 | 0.000726 | uV | fast | extracted blocks | met |
| wake | wake | ≤ 300 | 81.93 | us | fast range=0 | extracted blocks | met |
| wake_tail_step | wake | ≤ 0.05 | 1.013e-06 | LSB | tt range=1 | extracted blocks | met |
| wake_op | wake | ≤ 0 | 0 |  | tt range=0 | extracted blocks | met |

### Specification rows on the floorplan's loads

The two tables below are from Run A, before the blocks were drawn, and stay for comparison
(doc/extraction_moves.md).

Each row's worst figure over its corners, ranges and samples. Limits are the specification's.

| row | bench | limit | worst | where | netlist | run | status |
|---|---|---|---|---|---|---|---|
| DNL, 100 samples at 1.62 V, slow, 0 and 70 C | linearity | 0.5 LSB | 0.207 LSB | slow, 0 C, low range, sample 8 | extracted array | A | met |
| INL, same samples | linearity | 0.75 LSB | 0.342 LSB | slow, 0 C, low range, sample 61 | extracted array | A | met |
| INL stretch | linearity | 0.5 LSB | 0.342 LSB | as above | extracted array | A | met |
| full scale, 30 samples | fullscale | ±5% | -1.71% | tt, high range, sample 25 | extracted array | A | met |
| settling | settling | 150 ns | 86.2 ns | slow, low range | extracted array | A | met |
| settling stretch | settling | 100 ns | 86.2 ns | slow, low range | extracted array | A | met |
| update at 2.6 MS/s | update | 1 LSB | 0.144 LSB | slow, low range | extracted array | A | met |
| output impedance, 0.6 to 1.2 V, slow, 0 C | impedance | 1 LSB | 0.0062 LSB | slow, low range | extracted array | A | met |
| power, typical, low range | power | 50 uW | 26.1 uW | tt | extracted array | A | met |
| function at typical, full ramp | function (row function_typical) | 0.5 LSB | 0.0021 LSB | tt, low range | extracted array | A | met |
| function at every corner, full ramp | function (row function) | 0.5 LSB | 0.0028 LSB | slow, low range | extracted array | A | met |
| bias loop phase margin, reference 1 pF | stability | 60 deg | 73.9 deg | slow, low range | extracted array | A | met |
| start-up from no current | startup | 500 us | 104 us | fast, low range | extracted array | A | met |
| start-up stretch | startup | 300 us | 104 us | fast, low range | extracted array | A | met |
| model agreement over a ramp at typical | model | 0.25 LSB | 0.0097 LSB | tt, low range, code 240 | model against extracted array | A | met |
| logic bench around the model | logic | 0 failures | 0 of 6852 checks | both ranges | model | A | met |
| logic reset in Icarus | logic | 0 unknowns | 0 | | RTL | A | met |
| flow violations | flow | 0 | 0 | | routed gates | A | met |
| flow slack, slow corner, 5% derate | flow | 0 ns | 0.786 ns (hold) | slow | routed gates | A | met |
| flow slack, fast corner, 5% derate | flow | 0 ns | 0.112 ns (hold) | fast | routed gates | A | met |

### Rows of our own on the floorplan's loads

| row | bench | limit | worst | where | netlist | run | status |
|---|---|---|---|---|---|---|---|
| unit current sigma, 200 samples | unit | 1.5% | 1.35% | slow, 0 C, low range | schematic | A | met |
| IREF pin current | fullscale | 40 nA ± 0.1% | 40.006 nA | fast | extracted array | A | met |
| full scale without mismatch | fullscale (fullscale_nominal) | ±5% | +0.033% | fast, low range | extracted array | A | met |
| code 0 current | fullscale | 0.1 LSB | 0.0006 LSB | fast, low range | extracted array | A | met |
| VG at the first transient point against the operating point | settling, update, power, function | 100 uV | 0.41 uV | fast, high range | extracted array | A | met |
| VC at the first transient point against the operating point | settling, update, power, function | 100 uV | 0.47 uV | tt, low range | extracted array | A | met |
| transient-op fallback | settling, update, power, function | 0 | 0 | every run | extracted array | A | met |
| VG kick 100 ns after a full-scale edge | settling | 0.05 LSB | 0.040 LSB | slow, high range | extracted array | A | met |
| driver pull-up and pull-down overdrive | driver | 0.15 V | 0.36 and 0.81 V | slow | schematic | A | met |
| driver crossing below VSWH | driver | 50 mV | 5.1 mV | fast, low range | schematic | A | met |
| cell node dip while switching | driver | 30 mV | 2.7 mV | fast, low range | schematic | A | met |
| least swing_bias margin above saturation | swingbias | 50 mV | 126 mV | slow, high range | schematic | A | met |
| VSWH droop on a full-scale edge | swingbias | 3 mV | 2.80 mV | fast, high range | schematic | A | met |
| output error 100 ns after a full-scale edge against its operating point, IOUT at 0.6 V | swingbias | 0.1 LSB | 0.009 LSB | slow, high range | schematic | A | met |
| the same with IOUT at 1.2 V | swingbias | 0.1 LSB | 0.025 LSB | slow, high range | schematic | A | met |
| off-switch current at code 0 | swingbias | 100 ppm | 1.85 ppm | fast, low range | schematic | A | met |
| full scale within 0.5 LSB after a RANGE change | rangestep | 100 us | 50.2 us | fast | extracted array | A | met |
| full scale within 0.5 LSB after a 100 mV supply step | supplystep | 100 us | 24.2 us | fast, low range | extracted array | A | met |
| peak of full scale after a 10 mV supply step | rejection | 1 LSB | 0.189 LSB | slow, high range | extracted array | A | met |
| bias loop phase margin, no reference capacitance | stability | 60 deg | 77.1 deg | slow | extracted array | A | met |
| bias loop phase margin, reference 3 pF | stability | 60 deg | 68.2 deg | slow | extracted array | A | met |
| VC driver phase margin | vcloop | 60 deg | 74.6 deg | tt, high range | extracted array | A | met |
| VG capacitance | bias | 60 pF | 55.6 pF | slow | extracted array | A | met |
| VC capacitance, read at 30 MHz | bias | 30 pF | 29.4 pF | slow | extracted array | A | met |
| power budget with the floorplan's wire loads | power | 28 uW | 26.1 uW | tt, low range | extracted array | A | met |
| cell-node step between dump and output, IOUT at 0.9 V | cellnode | 2 mV | 0.79 mV | fast, low range | extracted array | A | met |
| cell node at full scale, IOUT at 0.6 V, 30 samples | cellnode | 0.30 to 0.45 V | 0.321 V | slow, high range, sample 3 | extracted array | A | met |
| cell node at full scale, no mismatch | cellnode (cell_node_corners) | 0.30 to 0.45 V | 0.426 V | fast, low range | extracted array | A | met |
| VDD less the dump cascode gate | cellnode | 0.15 V | 0.223 V | slow, high range | extracted array | A | met |
| current from VDD with EN low, worse of codes 255 and 0 | standby | 10 nA | 1.40 nA | fast, high range | extracted array | A | met |
| IOUT leakage at 1.2 V with EN low | standby | 0.1 LSB | 0.0079 LSB | fast, low range | extracted array | A | met |
| IREF pin with EN low | standby | ±50 mV | -0.43 mV | tt | extracted array | A | met |
| standby operating points without the transient-op fallback | standby | 0 | 0 | tt and fast | extracted array | A | met |
| full scale within 0.5 LSB after EN rises | wake | 300 us | 81.9 us | fast, low range | extracted array | A | met |
| wake transient without the transient-op fallback | wake | 0 | 0 | every corner | extracted array | A | met |
| delivered top, held value against DC, codes 0, 255, 128, 1 | top | 1 LSB | 0.015 LSB | tt, low range | extracted array, routed gates | A | met |
| delivered top, VG at the first transient point | top | 100 uV | 0.034 uV | tt, low range | extracted array, routed gates | A | met |
| delivered top, transient-op fallback | top | 0 | 0 | tt, low range | extracted array, routed gates | A | met |

The top bench runs stovik_top with its routed logic as transistors of the kit's standard cells. Its
inputs come through 1 ns edges behind 2 kOhm, and its held values are read 2 ns before each edge and
compared with operating points of the core at the same codes. The whole run takes the top at the
low range only. Run C took both ranges on an earlier circuit: 0.008 LSB at the high range.

### Full scale and the IREF pin

Code 255 with IOUT held at 0.9 V, no mismatch (Run A, fullscale bench, extracted array). The reference
enters a common gate whose gate is a diode voltage referred to VSS, so the pin sits near 0.25 V and
stays there when VDD moves. The reference must sink its 40 nA at the pin voltages below, with margin
on either side for mismatch, which these figures leave out, and may carry up to 3 pF (the helper
loop keeps 68 degrees of margin or more from 0 to 3 pF, stability bench). At the crossings of the
ranges (ss with the passives low, ff at 1.62 V and 70 C, sf and fs at 1.62 V and 0 C) the pin sat
at 0.221 to 0.273 V on commit 8e537ef, before the VC driver.

| corner | range | full-scale error | full scale | IREF pin voltage | IREF pin current |
|---|---|---|---|---|---|
| tt | 0 | +0.008% | 10.201 uA | 0.246 V | 40.005 nA |
| tt | 1 | -0.001% | 40.800 uA | 0.246 V | 40.005 nA |
| slow | 0 | -0.003% | 10.200 uA | 0.221 V | 40.004 nA |
| slow | 1 | -0.011% | 40.796 uA | 0.221 V | 40.004 nA |
| fast | 0 | +0.033% | 10.203 uA | 0.277 V | 40.006 nA |
| fast | 1 | +0.026% | 40.811 uA | 0.277 V | 40.006 nA |

### Start-up, RANGE change and supply

Times until full scale is within 0.5 LSB of its operating point (Run A, extracted array). Start-up
begins with no current anywhere and a 5 us ramp of VDD and the reference. RANGE is changed at 10 us
and back at 130 us, and both directions are judged against the low range's LSB. The supply step is
100 mV inward with 1 us edges (1.62 to 1.72 V at slow, 1.98 to 1.88 V at fast) and back. Each time
is the worse of the two changes.

| corner | range | start-up | RANGE change | supply step |
|---|---|---|---|---|
| tt | 0 | 101 us | | |
| tt | 1 | 58 us | | |
| slow | 0 | 102 us | 42.8 us | 22.9 us |
| slow | 1 | 54 us | 42.8 us | 17.9 us |
| fast | 0 | 104 us | 50.2 us | 24.2 us |
| fast | 1 | 61 us | 50.2 us | 19.4 us |

Supply rejection, beside those times (Run A, rejection and supplystep benches, extracted array). A
step goes inward from the end of the supply range with 1 us edges, and its peak is the largest move of
full scale from its operating point, in LSB of the range. The sine is 1 mV on VDD, from .ac.

| corner | range | 10 mV step peak | 100 mV step peak | 1 mV at 10 kHz | at 100 kHz | at 1 MHz |
|---|---|---|---|---|---|---|
| slow | 0 | 0.136 LSB | 1.34 LSB | 0.014 LSB | 0.001 LSB | 0.018 LSB |
| slow | 1 | 0.189 LSB | 1.85 LSB | 0.014 LSB | 0.008 LSB | 0.017 LSB |
| fast | 0 | 0.098 LSB | 1.00 LSB | 0.011 LSB | 0.001 LSB | 0.011 LSB |
| fast | 1 | 0.140 LSB | 1.42 LSB | 0.012 LSB | 0.005 LSB | 0.013 LSB |

The VC driver holds VC against VDD, so the 1 MHz sine, which reached full scale mostly through VC
before it, now gives under a fifth of its earlier 0.09 to 0.12 LSB. RANGE and supply steps are taken
only at the slow and fast corners, where the bias is slowest and leaks most.

### Power

Supply power on VDD at tt, low range, with full-scale codes alternating at 2.6 MS/s: 26.1 uW in Run A
(power bench, extracted array). The shares come from the swingbias bench's split supplies over the
same codes, the bias bench and the dump path's average current on commit e5bb430, with what the
common-gate input (0.5 uW) and the VC driver (0.46 uW) added since (doc/bias_gen.md, "Power").

| block | power | share |
|---|---|---|
| dump path, 5.1 uA on average | 9.2 uW | 35% |
| bias_gen and bias_helper, with the common-gate input and the VC driver | 6.8 uW | 26% |
| swing_bias | 5.3 uW | 20% |
| 19 drivers | 4.8 uW | 18% |
| total (power bench, Run A) | 26.1 uW | |

The specification allows 50 uW, and the project holds 28 uW so that the drawn wiring fits.

### Noise

This is an estimate from .noise: ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the figure is the output current noise at a static code 255 into a
noiseless sense resistor, integrated from 20 Hz to 2.6 MHz (Run D, tt, extracted array). The bench
reference's own noise is not included.

| range | rms noise | in LSB | shot noise of full scale, same band |
|---|---|---|---|
| 0 | 5.51 nA | 0.138 LSB | 2.92 nA |
| 1 | 20.9 nA | 0.131 LSB | 5.83 nA |

On commit 3753c93, before the common-gate input and the VC driver, the same run gave 5.41 and
19.3 nA, and its white floor at 2.5 MHz read 2.54 pA/rtHz at low range, about 1.4 times the shot
noise of 10.2 uA, with flicker noise of the units and the bias mirrors rising below a few kHz.

### Area

Every analog block is drawn in Magic and assembled into stovik_core (doc/core_layout.md). Areas
are the outlines that LVS reports, each block with zero DRC errors and an LVS match in its own
configuration, and the core with zero DRC errors and an LVS match of the whole.

| block | area (um2) | outline (um) |
|---|---|---|
| unit_array: 255 units, 8 bias diode units, a dummy ring | 86,510 | 215.2 x 402.0 |
| switch row: 19 drivers and steering pairs | 9,315 | 23.3 x 399.8 |
| swing_bias with its MOS and MIM decoupling | 33,522 | 245.4 x 136.6 |
| bias_gen with VC's decoupling | 24,381 | 135.2 x 180.3 |
| bias_helper | 4,312 | 61.4 x 70.2 |
| stovik_core | 190,332 | 245.4 x 775.6 |

The core is over the 0.15 mm2 budget, which stands open (doc/core_layout.md).

![stovik_core](stovik_core_layout.png)

## Curves

From Run A (`make plots RUN=build/signoff/stovik`), extracted array. The RANGE-change and start-up
curves come from the step benches with Gear integration.

![transfer, DNL and INL](transfer.png)

![full-scale settling](settling.png)

![RANGE change](rangestep.png)

![start-up](startup.png)

The model against the transistors over the full ramp at tt, low range (Run A, the model bench's
ramp.txt):

![model against transistors](model.png)

## Regenerating

`make plots RUN=build/signoff/stovik` redraws the curves from a whole run and writes
build/datasheet_tables.md, which holds every row's worst figure with its corner and netlist, the
full-scale and IREF pin table, and the times per corner. The tables above are typed from it, and the
run table names the run each figure came from. `make noise` gives the noise table.
