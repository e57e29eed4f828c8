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
a replica switch. The mirror gates of bias_gen are driven by bias_helper, a native follower from the
IREF pin that also starts the bias from no current. The unit array is drawn in Magic as a common
centroid, and every bench simulates its extraction.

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

## Pins

| pin | direction | range | note |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply: dump path, bias, rails and drivers |
| VDDD, VSSD | supply | as VDD | register and decoder, kept apart from VDD |
| VSS | ground | 0 V | |
| IOUT | analog sink | 0.6 to 1.2 V | 0 to 10.2 uA or 0 to 40.8 uA |
| IREF | analog | 40 nA | drawn out of the pin by a reference of 50 GOhm or more; the pin sits near VDD less one PMOS VSG |
| RANGE | digital | 0 or VDD | 0 gives a 40 nA LSB, 1 a 160 nA LSB; change it only while the DAC is idle |
| D[7:0] | digital | 0 or VDDD | sampled on the rising edge of CLK |
| CLK | digital | up to 2.6 MHz | |
| RST_N | digital | 0 or VDDD | asserts at once, releases through a two-stage synchroniser |

The output changes on the rising CLK edge that samples D, after the logic's clock-to-output delay.
After RST_N rises, the first two rising edges are ignored and the third is the first that loads D.
A controller that programs one code after reset must therefore give three clock pulses.

## Results

Every figure below comes from one whole `signoff run signoff/stovik.toml` on the schematic
netlists, with junction areas and the estimated wire loads of stovik_core. No block is drawn yet, so
no figure is from an extracted layout, and the rows that the specification judges on the extracted
array are met on the schematic only. Mismatch rows use signoff's fixed seeds.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, 100 samples | 0.5 LSB | 0.221 LSB | ss, 1.62 V, 0 C, low range | met on the schematic |
| INL, 100 samples | 0.75 LSB | 0.271 LSB | ss, 1.62 V, 0 C, low range | met on the schematic |
| INL stretch | 0.5 LSB | 0.271 LSB | as above | met on the schematic |
| full scale, 30 samples | ±5% | -1.48% | tt, low range | met on the schematic |
| settling | 150 ns | 98.6 ns | ss, low range | met on the schematic |
| settling stretch | 100 ns | 98.6 ns | ss, low range | met on the schematic |
| update at 2.6 MS/s | 1 LSB | 0.102 LSB | ss, high range | met on the schematic |
| output impedance, 0.6 to 1.2 V | 1 LSB | 0.0072 LSB | ss, 0 C, high range | met on the schematic |
| power, typical, low range | 50 uW | 23.6 uW | tt | met on the schematic |
| function at typical, full ramp | 0.5 LSB | 0.0017 LSB | tt, low range | met on the schematic |
| function at every corner | 0.5 LSB | 0.0021 LSB | ss, low range | met on the schematic |
| model agreement | 0.25 LSB | | | not built yet, in signoff/pending |
| logic bench, reset, flow | | | | not built yet, in signoff/pending |

Rows of our own in the same run:

| row | limit | worst | status |
|---|---|---|---|
| unit current sigma, 200 samples at ss, 0 C, low range | 1.5% | 1.32% | met on the schematic |
| IREF pin current | 40 nA ± 0.1% | 40.016 nA | met on the schematic |
| code 0 current | 0.1 LSB | 0.0006 LSB | met on the schematic |
| cell node VS at full scale, IOUT at 0.6 V | 0.30 to 0.45 V | 0.344 to 0.418 V | met on the schematic |
| least swing_bias margin above saturation | 50 mV | 126 mV | met on the schematic |
| VSWH droop on a full-scale edge | 3 mV | 2.58 mV | met on the schematic |
| driver pull-up and pull-down overdrive | 0.15 V | 0.36 V and 0.81 V | met on the schematic |
| VG and VC drift before the first edge, transient-op fallback | 100 uV, 0 | 0 uV, 0 | met on the schematic |

The full ramp of the function bench takes 13 CPU-minutes at each corner, against the plan's 5; this
stands in signoff/pending. On 8 cores the whole `.ci/run` on a clean clone, with an empty HOME, took
19 minutes of wall time, of which `signoff run` took 18.9 minutes and 136 CPU-minutes. Its verdict
was SIGNOFF OPEN: only the rows in signoff/pending failed.

## Commands

| command | what it does |
|---|---|
| `make typical` | netlists the schematics, draws the array, builds the logic, runs the system benches at the typical corner and prints their table; exits non-zero when a row is missed or a bench gives no value |
| `make layout` | draws unit_array in Magic into build/layout |
| `make test` | runs the tests of the project's own measurement code and of the logic |
| `make signoff` | the whole sign-off run of signoff/stovik.toml |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, table into doc/crossings.rst |

`.ci/run` installs what it uses, builds, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

## Tools

The project needs these tools on the PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off command; only `SIGNOFF PASS`, its last line, is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | netlisting the leaf cells |
| Magic, with the kit's magicrc | drawing unit_array (signoff runs KLayout, Magic and netgen for DRC, LVS and extraction) |
| Icarus Verilog | the logic inside ngspice through d_cosim, and its tests |
| Python 3 with numpy and pytest | the measurement code and its tests |

The device models are the SKY130 kit's under `$PDK_ROOT`; signoff loads them for each corner.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit_source, steer_pair, driver, bias_gen and bias_helper (typed out by bias_gen.py), swing_bias |
| layout/ | unit_array.tcl, the Magic script of the array, and the script of its picture |
| spice/ | unit_array (typed out by unit_array.py) and stovik_core, hand-written |
| rtl/ | stovik_logic and its d_cosim wrapper |
| benches/ | ngspice decks; with_op.sh runs a transient bench after its operating-point deck |
| crossings/ | the configuration of the crossing corners and the script of doc/crossings.rst |
| stovik/ | measurement code: DNL and INL, settling search, held-value comparison, operating-point check |
| tests/ | tests of the measurement code and of the logic |
| signoff/ | stovik.toml (every row, kind models), unit_array.toml (the drawn array alone, kind analog), the locked limits and the pending list |
| doc/ | design review, bias_gen notes, design failure notes, the array's picture |
