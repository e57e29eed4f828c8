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
bias from no current. The array's cascode gate VC is held by 29 pF of MOS capacitance and set by a
flipped voltage follower of 0.92 uA at the low range. EN low puts the core in standby, with the
bias, rails and drivers off and the logic's code kept. Every analog block is drawn in Magic, the
unit array as a common centroid, and assembled into stovik_core; every bench simulates the drawn
blocks' extractions.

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
| IREF | analog | 40 nA | drawn out of the pin by a reference of 50 GOhm or more and 0 to 3 pF; a common-gate input holds the pin at 0.22 to 0.28 V with nominal devices over the corners, and mismatch moves it beyond that range, so the reference needs margin on either side; at VSS while EN is low |
| RANGE | digital | 0 or VDD | 0 gives a 40 nA LSB, 1 a 160 nA LSB; change it only while the DAC is idle |
| EN | digital | 0 or VDD | 1 runs the DAC; 0 is standby, with the bias, rails and drivers off and the logic's code kept |
| D[7:0] | digital | 0 or VDDD | sampled on the rising edge of CLK |
| CLK | digital | up to 2.6 MHz | |
| RST_N | digital | 0 or VDDD | asserts at once, releases through a two-stage synchroniser |

The output changes on the rising CLK edge that samples D, after the logic's clock-to-output delay.
After RST_N rises, the first two rising edges are ignored and the third is the first that loads D.
A controller that programs one code after reset must therefore give three clock pulses.

## Results

The table comes from one whole `.ci/run` on a clean clone of commit 7875ac5 with an empty HOME
(Run E in doc/datasheet.md), typed out by `doc/plots.py tables` from the run's folder, but for the
model row. Run E gave SIGNOFF PASS for bias_gen, swing_bias and switch_row and SIGNOFF OPEN for
stovik_core, with its area alone open. It gave SIGNOFF FAIL for unit_array, with no cause kept, and
for signoff/stovik.toml, because the wake deck's reading rang under the trapezoidal rule at tt, low
range, so the wake row there and the model and modelfit rows, which take their wake time from that
deck, had no value (doc/failures/wake_trapezoidal_residue.md). The wake deck now runs Gear integration. Run F
(`signoff sim signoff/stovik.toml wake modelfit model` on commit 5f19d3a, the same blocks) meets
those rows: wake 81.9 us at worst, the model row below, and every modelfit row (datasheet). The
whole `.ci/run` on a clean clone of commit da9309a with an empty HOME gives the same figures for
them, SIGNOFF OPEN for signoff/stovik.toml with only rows of signoff/pending open, every planted
fault caught, vg_legs_short among them, SIGNOFF PASS for bias_gen, swing_bias, switch_row and
unit_array, and SIGNOFF OPEN for stovik_core on its area alone.

Every drawn block is simulated as its extraction (capacitance only) from its Magic layout, and
stovik_core.spice joins them with the wire loads between blocks taken from the assembled core.
Benches that take one steering pair, one driver or one unit alone simulate their schematics.
Mismatch rows use signoff's fixed seeds.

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
| model | model | ≤ 0.25 | 0.01448 | LSB | tt, Run F | model | met |
| logic_bench | logic | ≤ 0 | 0 |  | tt | model | met |
| logic_reset | logic | ≤ 0 | 0 |  | tt | model | met |
| flow_violations | flow | ≤ 0 | 0 |  | tt | routed gates | met |
| flow_slack_slow | flow | ≥ 0 | 0.7861 | ns | tt | routed gates | met |
| flow_slack_fast | flow | ≥ 0 | 0.1116 | ns | tt | routed gates | met |

doc/datasheet.md gives every row of our own with its corner. Open after this run, each in signoff/pending with its cause: the output recovery after a full-scale edge at 0.6 and 1.2 V, the VC driver's margin at tt and fast, high range, the power budget of our own, and the core's area. doc/extraction_moves.md lists
the rows whose figure moved by more than a tenth of its margin from the run with the floorplan's
estimated loads (commit c5bf21e), each with its reason.

Outside CI, `make noise` estimates the output noise from .noise at code 255 (tt, 20 Hz to 2.6 MHz,
commit 9f97f4f): 5.51 nA rms (0.138 LSB) at the low range and 20.9 nA (0.131 LSB) at the high range.
ngspice has no periodic noise analysis, so this is an estimate from .noise.

`make crossings`, outside CI, ran each block's shortest bench at the crossings of the ranges on
commit 9f97f4f, with vcloop, startup, wake, standby and rejection added on its command line
(doc/crossings.rst). Every row it ran was met but one: the VSWH droop read 3.20 mV against its
3 mV at fs, 0 C, high range. The output error 100 ns after the edge reads 0.026 LSB there. With
the MIM capacitor CM added on VSWH (commit 8de905a), one swingbias run at that crossing reads
2.83 mV on the schematic blocks (doc/failures/vswh_droop.md).

### Layout

Every analog block is drawn by a Magic script of its own under layout/ and assembled into
stovik_core by layout/stovik_core.tcl (doc/core_layout.md, with the picture). Each leaf has a
configuration of kind analog with DRC, LVS and one row on the leaf alone; stovik_core.toml judges
the whole core.

| configuration | block | area (um2) | floorplan estimate (um2) | its row on the block alone |
|---|---|---|---|---|
| unit_array.toml | unit_array | 86,510 | 86,510 | worst DNL of its cells, 30 samples at slow |
| switch_row.toml | 19 drivers and pairs | 9,315 | 9,650 | cell-node step of a 16-unit cell |
| swing_bias.toml | swing_bias | 33,522 | 19,800 | least margin above saturation, VSWH droop, at slow |
| bias_gen.toml | bias_gen, bias_helper | 24,381, 4,312 | 8,000 and 4,950 of capacitors | current into the 8 diode units |
| stovik_core.toml | the assembled core | 190,332 | 134,910 | full scale on the whole extraction, tt and slow; area |

Which extraction each row runs on:

- signoff/stovik.toml, every row of the specification and of our own: the extraction of each leaf
  (capacitance only), joined by stovik_core.spice with the wire loads between blocks taken from the
  assembled core's extraction. Benches that take one pair or one driver alone (cellnode, driver,
  linearity, unit) simulate the steer_pair, driver and unit_source schematics.
- Each leaf's configuration: that leaf's extraction, the other blocks as schematics.
- signoff/stovik_core.toml: the whole core's extraction with every top-level wire, for full scale.

signoff runs no antenna rules. `make antenna`, which `make test` runs, extracts the assembled core
in Magic and fails on any area that its antenna check marks. It marks none since each of
swing_bias, bias_gen and bias_helper carries a kit diode on EN (doc/failures/en_antenna.md); before
that it marked EN's gates in all three at ratios of 461 to 970 against 400.

### Run time

The whole `.ci/run` on a clean clone of commit da9309a with an empty HOME, every block extracted,
took 94.2 minutes of wall time and 627 CPU-minutes (user and system) on 8 cores. signoff/stovik.toml's
spec rows took 70.4 minutes and its four planted faults 21.3, with the tests and the other
configurations running beside the faults. CPU-minutes of each bench of signoff/stovik.toml in that
run, summed from the times of the files in its run folders (one thread per ngspice run). The runs
are what the rows force: their corners, ranges and mismatch samples.

| bench | runs | what the rows force | CPU-minutes | longest run (minutes) |
|---|---|---|---|---|
| function | 6 | 3 corners, 2 ranges, a 256-code ramp each | 105.1 | 18.0 |
| linearity | 400 | 100 samples, 2 temperatures, 2 ranges, one operating point each | 69.6 | 0.2 |
| modelfit, model | 4 | 3 corners with a wake run each, and at tt a fit and a transistor ramp | 55.6 | 27.6 |
| update | 6 | 3 corners, 2 ranges | 50.2 | 9.5 |
| settling | 6 | 3 corners, 2 ranges | 42.9 | 7.4 |
| swingbias | 6 | 3 corners, 2 ranges, edges at IOUT 0.6 and 1.2 V | 38.4 | 6.8 |
| rangestep, supplystep, rejection | 12 | slow and fast, 2 ranges, each | 35.8 | 5.6 |
| fullscale | 66 | 30 samples at tt, 2 ranges, and 3 corners without mismatch | 29.4 | 0.7 |
| wake | 6 | 3 corners, 2 ranges | 24.2 | 4.8 |
| startup | 6 | 3 corners, 2 ranges | 19.5 | 3.7 |
| cellnode | 66 | 30 samples at slow, 2 ranges, and 3 corners without mismatch | 19.4 | 0.6 |
| power, top, impedance, standby | 8 | tt, slow and fast as each row names | 19.3 | 7.0 |
| driver | 6 | 3 corners, 2 ranges | 17.0 | 3.1 |
| unit | 200 | 200 samples at slow, 0 C | 10.0 | 0.1 |
| stability, vcloop, bias | 21 | 3 corners, 2 ranges, 3 reference capacitances | 6.5 | 0.4 |
| flow, logic | 2 | one run each | 2.3 | 2.1 |
| rows in all | | | 545 | |

The targets of 150 CPU-minutes and 30 minutes on 8 cores, 100 minutes on 2 cores and 5
CPU-minutes a ramp stand open in signoff/pending (doc/failures/ci_cpu_time.md,
doc/failures/ci_two_core_time.md, doc/failures/ramp_time.md).

## Commands

| command | what it does |
|---|---|
| `make typical` | netlists the schematics, draws the array, builds the logic, runs the system benches at the typical corner and prints their table; exits non-zero when a row is missed or a bench gives no value |
| `make layout` | draws unit_array, switch_row, swing_bias, bias_gen and bias_helper in Magic into build/layout, then assembles stovik_core from them |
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

`.ci/run` installs what it uses, builds, and runs `signoff run` on signoff/stovik.toml. Once its spec
rows are done it runs `make test` and, four ngspice runs at a time, the other configurations in
signoff/, beside stovik's planted faults. It prints their output after stovik's, then
signoff/pending.

## Set-up

A new user runs two commands first, from the project's root:

| command | what it does | time on 8 cores |
|---|---|---|
| `make typical` | builds everything and runs the system benches at the typical corner, with their table | 9.9 minutes, 35 CPU-minutes (commit 9f97f4f) |
| `bash .ci/run` | installs what it uses, builds, runs the tests and the whole sign-off, and prints signoff/pending | 94.2 minutes, 627 CPU-minutes (commit da9309a) |

Both were timed on clean clones with an empty HOME, the routed logic's flow included. signoff gives
every core one ngspice run; pass fewer with `make typical JOBS=2`, which hands signoff `-j 2`.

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

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit_source, steer_pair, driver, bias_gen and bias_helper (typed out by bias_gen.py), swing_bias; symbols of stovik_core and stovik_top |
| layout/ | the Magic scripts of unit_array, switch_row, swing_bias, bias_gen, bias_helper and the assembled stovik_core, the scripts of their pictures, and antenna.sh, which runs Magic's antenna check |
| spice/ | unit_array (typed out by unit_array.py); stovik_core and stovik_top, hand-written; gates_to_spice.py, which types the logic's gate netlist out as the kit's cells |
| rtl/ | stovik_logic and its d_cosim wrapper; stovik_model, the timed real-number model |
| flow/ | the script and settings of the stock OpenROAD flow on stovik_logic |
| benches/ | ngspice decks; with_op.sh runs a transient bench after its operating-point deck; standby.sh runs the standby deck on a copy of stovik_core with each block on a supply of its own; swing_bias.sh runs the swing_bias deck with a margin probe for every finger of the netlist it is given |
| crossings/ | the configuration of the crossing corners and the script of doc/crossings.rst |
| stovik/ | measurement code: DNL and INL, settling search, the wake tail step, held-value comparison, operating-point check, the model's fit, its agreement with the transistors and the Monte Carlo yields |
| tests/ | tests of the measurement code and of the logic; the logic bench and reset test (tests/logic); planted faults (tests/faults) |
| signoff/ | stovik.toml (every row, kind models); unit_array.toml, switch_row.toml, swing_bias.toml and bias_gen.toml (each drawn block alone, kind analog); stovik_core.toml (the assembled core, kind analog); the locked limits and the pending list |
| doc/ | the datasheet and its curves (made by plots.py), design review, bias_gen notes, design failure notes, the pictures of the drawn blocks |
