# Stovik

Stovik is an 8-bit segmented current-steering sink DAC for SKY130. It sits inside a sensor-interface
microcontroller and nulls each sensor's bias offset by sinking a programmed current from the sensor
node. It runs from one 1.62 to 1.98 V supply over 0 to 70 C and takes a 40 nA reference current.
RANGE selects a 40 nA LSB (10.2 uA full scale) or a 160 nA LSB (40.8 uA full scale).

Every unit is a subthreshold nfet_01v8 source under a cascode, and every unit stays on. The four
MSBs drive 15 unary cells of 16 units and the four LSBs drive binary cells of 1, 2, 4 and 8 units.
Each cell's current is steered to IOUT or to a dump node tied to VDD by an NMOS pair, with a
fixed-gate cascode above the dump switch so that the cell node sits at the same voltage in both
states. The pair's gates swing between VSS and a rail VSWH that tracks the switch threshold through
a replica switch. The reference enters bias_gen through a common gate referred to VSS, and the
mirror gates are driven by bias_helper, an lvt follower from an inner node IN that also starts the
bias from no current. The array's cascode gate VC is held by 27 pF of MOS capacitance and set by a
flipped voltage follower of 0.92 uA at the low range. The unit array is drawn in Magic as a common centroid, and every bench
simulates its extraction.

```
 D[7:0] ──►┌──────────────┐ UNARY[14:0]  ┌─────────┐ SW/SWB ┌────────────┐ IOUT ◄── sensor (0.6 to 1.2 V)
 CLK ─────►│ stovik_logic │─────────────►│ driver  │───────►│ steer_pair │────────────────────────
 RST_N ───►│ decode, then │ BINARY[3:0]  │ x19     │        │ x19        │ DUMP = VDD
           │ 19 flops     │─────────────►└─────────┘        └────────────┘
           └──────────────┘                   ▲ VSWH, VSWL        ▲ 19 cell nodes VS
 IREF ──►┌──────────┐ VG, VC  ┌────────────┐  │            ┌──────┴─────────────────────┐
 RANGE ─►│ bias_gen │────────►│ swing_bias │──┘            │ unit_array: 255 units, the │
         └──────────┘────────────────────────────────────►│ bias diode units, dummies  │
                                                           └────────────────────────────┘
```

The datasheet (doc/datasheet.md) gives the pins, operating conditions, timing, every row with its run,
the start-up, RANGE-change and supply-step times, the IREF pin's compliance, the noise and the curves.
The delivered cell is stovik_top (spice/stovik_top.spice): stovik_core and the routed logic, typed out
as the kit's standard cells, on the pins below.

## Pins

| pin | direction | range | note |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply: dump path, bias, rails and drivers |
| VDDD, VSSD | supply | as VDD | register and decoder, kept apart from VDD |
| VSS | ground | 0 V | |
| IOUT | analog sink | 0.6 to 1.2 V | 0 to 10.2 uA or 0 to 40.8 uA |
| IREF | analog | 40 nA | drawn out of the pin by a reference of 50 GOhm or more and 0 to 3 pF; a common-gate input holds the pin at 0.22 to 0.28 V, and at VSS while EN is low |
| RANGE | digital | 0 or VDD | 0 gives a 40 nA LSB, 1 a 160 nA LSB; change it only while the DAC is idle |
| EN | digital | 0 or VDD | 1 runs the DAC; 0 is standby, with the bias, rails and drivers off and the logic's code kept |
| D[7:0] | digital | 0 or VDDD | sampled on the rising edge of CLK |
| CLK | digital | up to 2.6 MHz | |
| RST_N | digital | 0 or VDDD | asserts at once, releases through a two-stage synchroniser |

The output changes on the rising CLK edge that samples D, after the logic's clock-to-output delay.
After RST_N rises, the first two rising edges are ignored and the third is the first that loads D.
A controller that programs one code after reset must therefore give three clock pulses.

## Results

Every figure below comes from one whole `signoff run signoff/stovik.toml` on commit 3753c93, run by
`.ci/run` on a clean clone with an empty HOME, unless its row names another run. unit_array is
simulated as its extraction (capacitance only) from the Magic layout; bias_gen, bias_helper,
swing_bias, driver, steer_pair and unit_source are schematic netlists with junction areas, and
stovik_core keeps estimated wire loads on IOUT, VSWH and VCD only. Mismatch rows use signoff's fixed
seeds. The signoff row of each line is given with its bench.

| row | bench (signoff row) | limit | worst | where | netlist | status |
|---|---|---|---|---|---|---|
| DNL, 100 samples | linearity (dnl) | 0.5 LSB | 0.215 LSB | slow, 0 C, low range | extracted array | met |
| INL, 100 samples | linearity (inl) | 0.75 LSB | 0.361 LSB | slow, 0 C, low range | extracted array | met |
| INL stretch | linearity (inl_stretch) | 0.5 LSB | 0.361 LSB | as above | extracted array | met |
| full scale, 30 samples | fullscale (fullscale) | ±5% | -1.67% | tt, high range | extracted array | met |
| full scale at typical, no mismatch | fullscale | | 10.201 uA (+0.015%) and 40.803 uA (+0.006%) | tt, low and high range | extracted array | printed |
| settling | settling (settling) | 150 ns | 84.7 ns | slow, low range | extracted array | met |
| settling stretch | settling (settling_stretch) | 100 ns | 84.7 ns | slow, low range | extracted array | met |
| update at 2.6 MS/s | update (update) | 1 LSB | 0.143 LSB | slow, low range | extracted array | met |
| output impedance, 0.6 to 1.2 V | impedance (impedance) | 1 LSB | 0.0063 LSB | slow, 0 C, low range | extracted array | met |
| power, typical, low range | power (power) | 50 uW | 45.3 uW | tt | extracted array | met |
| whole circuit at typical, full ramp with its logic | function (function_typical) | 0.5 LSB | 0.0031 LSB | tt, low range | extracted array | met |
| whole circuit at every corner, full ramp with its logic | function (function) | 0.5 LSB | 0.0037 LSB | slow, low range | extracted array | met |
| bias loop phase margin | stability (bias_stability) | 60 deg | 70.5 deg | slow, low range | extracted array | met |
| start-up from no current | startup (bias_startup) | 500 us | 121 us | slow, low range | extracted array | met |
| start-up stretch | startup (bias_startup_stretch) | 300 us | 121 us | as above | extracted array | met |
| model agreement over a full ramp | model (model) | 0.25 LSB | 0.0049 LSB | tt, low range | model against extracted array | met |
| logic bench around the model, reset test | logic (logic_bench, logic_reset) | 0, 0 | 0 failures in 4464 checks, 0 unknowns | | model, RTL | met |
| flow violations and slack, 5% derate | flow (flow_violations, flow_slack_slow, flow_slack_fast) | 0, 0 ns | 0, 0.786 ns, 0.112 ns | slow and fast | routed gates | met |

Rows of our own in the same run:

| row | bench | limit | worst | status |
|---|---|---|---|---|
| unit current sigma, 200 samples at slow, 0 C, low range | unit | 1.5% | 1.38% | met |
| IREF pin current | fullscale | 40 nA ± 0.1% | 40.017 nA | met |
| code 0 current | fullscale | 0.1 LSB | 0.0006 LSB | met |
| cell-node step between dump and output, IOUT at 0.9 V | cellnode | 2 mV | 0.71 mV | met |
| cell node at full scale, IOUT at 0.6 V, 30 samples at slow | cellnode | 0.30 to 0.45 V | 0.314 V | met |
| VCD below VDD | cellnode | 0.15 V | 0.213 V | met |
| full scale within 0.5 LSB after a RANGE change | rangestep | 100 us | 49.2 us | met |
| full scale within 0.5 LSB after a 100 mV supply step | supplystep | 100 us | 49.8 us | met |
| VG and VC at the first transient point against the operating point (drift at the start) | settling, update, power, function (BENCH_vg_start, BENCH_vc_start) | 100 uV | 0.50 uV | met |
| transient-op fallback | settling, update, power, function (BENCH_op) | 0 | 0 | met |
| least swing_bias margin above saturation | swingbias | 50 mV | 127 mV | met |
| VSWH droop on a full-scale edge | swingbias | 3 mV | 2.32 mV | met |
| driver pull-up and pull-down overdrive | driver | 0.15 V | 0.36 V and 0.81 V | met |
| VG kick 100 ns after a full-scale edge | settling | 0.05 LSB | 0.032 LSB | met |
| output error 100 ns after a full-scale edge, IOUT at 0.6 V | swingbias | 0.1 LSB | 0.038 LSB (fast, low range) | met |
| VG capacitance | bias | 60 pF | 55.5 pF | met |
| VC capacitance, read at 3 MHz | bias | 30 pF | 2.31 pF | met |
| delivered top with its logic as standard cells: held value against DC, codes 0, 255, 128, 1 | top (top_held) | 1 LSB | 0.027 LSB (tt, low range) | met |
| delivered top: VG at the first transient point, transient-op fallback | top (top_vg_start, top_op) | 100 uV, 0 | 0.39 uV, 0 | met |
| model's own DNL, INL and full scale, both ranges, fitted at each corner | modelfit (modelfit_dnl, modelfit_inl, modelfit_fullscale_low, modelfit_fullscale_high) | 0.5 LSB, 0.75 LSB, ±5% | 0.00021 LSB, 0.00020 LSB, +0.035% and +0.026% (fast) | met |
| Magic DRC of the routed logic | flow (flow_magic_drc) | 0 | 0 | met |

Since that run, VC is held by charge and the power is cut (doc/bias_gen.md, runs of `signoff sim` on
the circuits of commit e5bb430 with the floorplan's wire loads). The power reads 26.2 uW at tt on
commit 7db337c, and the project's row power_budget holds it to 28 uW. VC is now driven by a flipped voltage follower
(doc/bias_gen.md), and the VG kick 100 ns after a full-scale edge reads 0.040 LSB at slow, high
range against its 0.05 LSB (settling bench, commit 7db337c, schematic blocks, extracted array). The swingbias bench now judges the output error 100 ns after an
edge against operating points, at IOUT 0.6 V and, in the row vswh_recovery_1v2, at 1.2 V.

The enable pin's rows are newer than that run. Their figures come from `signoff sim` of the
standby bench at tt and fast and of the wake bench at every corner, both ranges, on commit 2c20842
(extracted array, schematic blocks). doc/enable.md gives each block's share and every corner.

| row | bench | limit | worst | status |
|---|---|---|---|---|
| current from VDD with EN low, the worse of codes 255 and 0 (tt and fast) | standby (standby_current) | 10 nA | 1.51 nA (fast, high range) | met |
| IOUT leakage at 1.2 V with EN low (fast) | standby (standby_iout_leakage) | 0.1 LSB | 0.0079 LSB | met |
| IREF pin with EN low | standby (standby_iref_pin) | ±50 mV | -0.43 mV | met |
| standby operating points without the transient-op fallback | standby (standby_op) | 0 | 0 | met |
| full scale within 0.5 LSB after EN rises, code 255 | wake (wake) | 300 us | 127 us (slow, low range) | met |
| wake transient without the transient-op fallback | wake (wake_op) | 0 | 0 | met |

Outside CI, `make noise` estimates the output noise from .noise at code 255 (tt, 20 Hz to 2.6 MHz,
commit 3753c93, extracted array): 5.41 nA rms (0.135 LSB) at the low range and 19.3 nA (0.121 LSB)
at the high range.
ngspice has no periodic noise analysis, so this is an estimate from .noise.

Each transient bench (settling, update, power, function) is a command bench: benches/with_op.sh runs
an operating-point deck of the same core, load and codes first, then the transient deck. The
settling finals, the update DC values and the start of every transient are judged against those
operating points, and the transient-op fallback row stands beside them.

`make crossings` ran each block's shortest bench at ss with the passives low, ff at 1.62 V and 70 C,
and sf and fs at 1.62 V and 0 C (doc/crossings.rst, commit 3753c93, extracted array). Every row it
ran was met there. The output error 100 ns after a full-scale edge has its least margin there,
0.065 LSB at fs, 0 C, low range.

The drawn array alone is judged by `signoff run signoff/unit_array.toml`: zero DRC errors, an LVS
match, and a worst DNL of its cells of 0.203 LSB over 30 samples at slow. It covers 86,510 um2.

On 8 cores the whole `.ci/run` on commit 3753c93 took 49.5 minutes of wall time and 307 CPU-minutes
(user and system time), of which the two `signoff run` commands took 46.2 minutes (36.3 for the rows
of stovik, 9.3 for its four planted faults, under one for unit_array). The verdicts were SIGNOFF FAIL
for stovik and SIGNOFF PASS for unit_array, and the four planted faults were all caught. Every row's
figure was measured. The one failure was power_vc_start, a figure of 0.0227 uV that signoff judged
too small to be in uV. The figure is right, and commit eb7cac5 declares it as printed
(`as_printed`). A second whole `.ci/run`, on commit 188b524, gave the same figures and SIGNOFF PASS
for both stovik and unit_array, with the four planted faults caught, in 51.6 minutes and 317
CPU-minutes.

The wall time is over the 30-minute aim and the CPU time over the 150 CPU-minute target. The host ran
slower than for the earlier whole runs (23.6 minutes and 140 CPU-minutes on commit 48c0ce9, 25.5 and
159 on 9c01975). On it the unit bench of commit 58e5944, whose circuits those runs judged, took 4.1
CPU-minutes against 2.3 in the run on 48c0ce9, and the benches took 2.0 to 2.6 times their earlier
CPU time. Both targets stand in signoff/pending (doc/failures/ci_cpu_time.md). CPU minutes of each
bench on 3753c93, summed from the times of the files in its run folders (one thread per run):

| bench | runs | CPU minutes |
|---|---|---|
| function | 6 | 80.9 |
| linearity | 400 | 49.7 |
| cellnode | 66 | 22.5 |
| fullscale | 66 | 21.3 |
| update | 6 | 18.7 |
| settling | 6 | 18.2 |
| model | 1 | 15.6 |
| swingbias | 6 | 11.2 |
| startup | 6 | 6.0 |
| driver | 6 | 5.6 |
| modelfit | 3 | 5.2 |
| unit | 200 | 5.2 |
| flow, logic | 2 | 2.7 |
| top | 1 | 2.7 |
| power, supplystep, rangestep | 9 | 7.7 |
| stability, impedance, bias | 9 | 2.1 |
| total of the rows | | 275 |

The build, the tests, the planted faults and unit_array took the other 32 CPU-minutes.

A function ramp, with its operating-point deck, took 13.5 CPU-minutes on average in that run, and
6.3 in the run on 48c0ce9, against the plan's 5; it stands in signoff/pending
(doc/failures/ramp_time.md).

## Commands

| command | what it does |
|---|---|
| `make typical` | netlists the schematics, draws the array, builds the logic, runs the system benches at the typical corner and prints their table; exits non-zero when a row is missed or a bench gives no value |
| `make layout` | draws unit_array in Magic into build/layout |
| `make test` | runs the tests of the project's own measurement code and of the logic |
| `make signoff` | the whole sign-off run of signoff/stovik.toml |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, table into doc/crossings.rst |
| `make top` | types the routed logic (build/flow/stovik_logic.v, or GATES=FILE) out as the kit's standard cells into build/top, for stovik_top and the top bench |
| `make synth` | a yosys netlist of the logic in build/top, to stand in for the routed one with `make top GATES=build/top/stovik_logic_synth.v` |
| `make noise` | outside CI: .noise of IOUT at code 255, tt, both ranges |
| `make logic` | the logic bench around the model and the Icarus reset test, as the logic bench runs them |
| `make flow` | the stock OpenROAD flow on stovik_logic into build/flow, with its timing at slow and fast and its DRC |
| `make model` | the fitting bench and the agreement bench at tt |
| `make montecarlo` | outside CI: the model's linearity over 5000 fixed-seed mismatch samples at slow, 0 C, low range (doc/montecarlo.md) |
| `make plots RUN=build/signoff/stovik` | the datasheet's curves into doc/ and its tables into build/datasheet_tables.md, from one run folder of signoff |

`.ci/run` installs what it uses, builds, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

## Set-up

signoff is a tool the project needs: it judges what the project builds and runs the benches. Only
`SIGNOFF PASS`, its last line, is signed off. The project needs these tools on the PATH, at the
versions of the machine where the figures above were made:

| tool | version | used for |
|---|---|---|
| signoff | 1.6c | sign-off and every bench run |
| ngspice | 45, with KLU, XSPICE and d_cosim | every bench |
| xschem | 3.4.7 | netlisting the leaf cells |
| Icarus Verilog | 13.0 | the logic inside ngspice through d_cosim, and its tests |
| Magic | 8.3.629 | drawing unit_array, with the kit's magicrc |
| netgen | 1.5.321 | LVS, run by signoff |
| KLayout | 0.30.8 | DRC, run by signoff, and the layout picture ($PYTHON_EXE has its module) |
| OpenROAD | 26Q2 | the logic's place and route |
| OpenROAD-flow-scripts | as installed under $FLOW_HOME (/opt/orfs/flow); the copy carries no version | the stock flow of the logic |
| Yosys | 0.69, with read_slang built in | synthesis in the flow and in `make synth` |
| Python | 3.11.7, with numpy 2.4.6, pytest 9.2.0 and matplotlib 3.11.2 | the measurement code, its tests and `make plots` |
| GNU Make, awk | 4.4.1, mawk 1.3.4 | the build and the benches' commands |

The device models and standard cells are the SKY130 kit's under `$PDK_ROOT` (sky130A as installed at
/opt/pdk, reported by Magic as version 1.0.493); signoff loads the models for each corner. `.ci/run`
installs make, gawk, numpy and pytest where it can; matplotlib is needed only by `make plots` and
`make montecarlo` (`python3 -m pip install matplotlib`).

`make typical` took 7.5 minutes of wall time and 20.5 CPU-minutes on 8 cores, from a clean clone of
commit d5f959d with an empty HOME, the routed logic's flow included. signoff gives every core one
ngspice run; pass fewer with `make typical JOBS=2`, which hands signoff `-j 2`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit_source, steer_pair, driver, bias_gen and bias_helper (typed out by bias_gen.py), swing_bias; symbols of stovik_core and stovik_top |
| layout/ | unit_array.tcl, the Magic script of the array, and the script of its picture |
| spice/ | unit_array (typed out by unit_array.py); stovik_core and stovik_top, hand-written; gates_to_spice.py, which types the logic's gate netlist out as the kit's cells |
| rtl/ | stovik_logic and its d_cosim wrapper; stovik_model, the timed real-number model |
| flow/ | the script and settings of the stock OpenROAD flow on stovik_logic |
| benches/ | ngspice decks; with_op.sh runs a transient bench after its operating-point deck; standby.sh runs the standby deck on a copy of stovik_core with each block on a supply of its own |
| crossings/ | the configuration of the crossing corners and the script of doc/crossings.rst |
| stovik/ | measurement code: DNL and INL, settling search, held-value comparison, operating-point check, the model's fit, its agreement with the transistors and the Monte Carlo yields |
| tests/ | tests of the measurement code and of the logic; the logic bench and reset test (tests/logic); planted faults (tests/faults) |
| signoff/ | stovik.toml (every row, kind models), unit_array.toml (the drawn array alone, kind analog), the locked limits and the pending list |
| doc/ | the datasheet and its curves (made by plots.py), design review, bias_gen notes, design failure notes, the array's picture |
