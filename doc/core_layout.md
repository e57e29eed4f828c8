# The assembled core

layout/stovik_core.tcl places the five drawn leaves and joins them. It reads each leaf's outline
and port labels from the leaf itself, so the joins follow the leaves as drawn. `make layout` draws
the leaves and then the core. signoff/stovik_core.toml judges the whole core.

![stovik_core](stovik_core_layout.png)

## Floorplan

- unit_array sits at the origin as drawn, with its VS straps at its right edge.
- The switch row stands on the array's right. Its right edge is the core's right edge, where the
  19 cell inputs leave.
- swing_bias sits under the array, behind a channel of met4 runs. bias_gen and bias_helper sit
  under swing_bias, behind a band of met4 jogs. A channel of met3 runs along the bottom edge,
  where IREF, RANGE, EN, VDD and VSS leave.
- met5 carries the long runs: the 19 VS runs, VG and VC, IBIAS, and the EN, VDD and VSS risers.
  Every leaf leaves met5 free.

## Areas

Areas are the outlines that LVS reports, from the runs of each block's configuration on the
commit named in the results below. The estimates are doc/floorplan.md's.

| block | floorplan estimate (um2) | drawn (um2) | outline (um) |
|---|---|---|---|
| unit_array | 86,510 | 86,510 | 215.2 x 402.0 |
| switch row | 9,650 | 9,315 | 23.3 x 399.8 |
| swing_bias | 19,800 | 33,522 | 245.4 x 136.6 |
| bias_gen | 8,000 with bias_helper, 4,950 of capacitors | 24,381 | 135.2 x 180.3 |
| bias_helper | in bias_gen's line | 4,312 | 61.4 x 70.2 |
| straps, channels and spare room | 6,000 | 32,292 | |
| stovik_core | 134,910 | 190,332 | 245.4 x 775.6 |

The core misses the budget of 0.15 mm2, and the reference paper's 0.113 mm2 by further. The leaves
alone take 158,040 um2, so no placement of these leaves meets the budget:

- swing_bias is 1.7 times its estimate. MC's 18,000 um2 of gate needs tap columns every four
  fingers and a VSS plate for the MIM capacitor above it.
- bias_gen and bias_helper are 2.2 times their estimate. Their devices hold about 7,100 um2 of
  gate, and the per-row channels and edge risers take the rest (doc/failures/bias_layout_area.md).
- The stack of the bottom band leaves 46 x 179 um beside bias_gen and 61 x 109 um under
  bias_helper empty.

The row stands in signoff/pending as core_area.

## Joins

| net | from | to | run |
|---|---|---|---|
| VS0 to VS18 | the array's met3 strap of the cell, run on in its own column to the pad's level | the switch row's met4 pad of the cell | met5 over the array's VSS mesh, which shields it from below |
| VG, VC | bias_gen's top edge | the array's right-hand VG and VC straps, run down in their own columns | met4 jogs, then met5 between three met5 VSS shields across swing_bias, the channel and the array's VSS bar, then met4 below the array's lowest VS run |
| VDIODE | the array's diode strap | the left-hand VG strap beside it | met3 |
| VSWH, VSWL, VCD, EN, VDD | swing_bias's top edge | the switch row's rails at its foot | one met4 run each in the channel, met3 drops |
| VSS | the array's VSS bar | swing_bias, the switch row, bias_gen, bias_helper | a met3 drop from swing_bias into the bar, a met4 run and tab from the bar to the row, a 4 um met5 riser to the bottom channel |
| IBIAS | bias_gen's top edge | swing_bias's port at its top edge | met4 jog, met5 over swing_bias |
| BUS, IN | bias_gen's top edge | bias_helper's top edge | met4 jogs |
| EN, VDD | the bottom channel | the top channel | met5 risers, 1.6 and 4 um wide |
| IOUT | the switch row's rail at its foot | the right edge | met4 |

The supply straps are sized in the script's comment for 42 uA, full scale at the high range and
the bias, under 1 mV from pin to array: 0.29 mV summed by hand. The array's own mesh adds 13 uV,
and the diode units share the bar, so a drop common to the array moves VG with the units it biases.

## Pins

All pins are labelled on metal at the core's edge, in stovik_core's port order.

| pin | layer | edge |
|---|---|---|
| IOUT | met4 | right, at the channel under the array |
| IREF, RANGE | met4, 0.4 um | bottom, under bias_gen |
| EN, VDD, VSS | met4, 2 um | bottom |
| U0 to U14, B0 to B3 | met2 | right, at their slots |

## Wire loads between blocks

stovik_core.spice carries, for the models configuration, the capacitance of the runs that no leaf
holds. Each is the net's capacitance in the assembled core's extraction less that of its leaves'
extractions, from `signoff run signoff/stovik_core.toml` and the leaves' extractions on commit
cd326fa, the layout as first assembled. The floorplan's estimates stood before.

| net | floorplan estimate (fF) | drawn (fF) |
|---|---|---|
| VG | 20 | 57 |
| VC | 20 | 70 |
| VSWH | 200 with the row's rail | 253 |
| VSWL | 0 | 9 |
| VCD | 100 with the row's rail | 24 |
| IOUT | 300 with the row's rail | 7 |
| EN | 45 with the row's rail | 105 |
| IBIAS | 0 | 50 |
| BUS, IN, IREF | 10 each | 2, 0, 2 |
| each VS | 2 | 13 to 14 |

## Which rows run on which extraction

- signoff/stovik.toml, every row of the specification and of our own: each leaf's extraction
  (unit_array, switch_row, swing_bias, bias_gen, bias_helper), joined by stovik_core.spice with the
  wire loads above. Benches that take one pair or one driver alone (cellnode, driver, linearity)
  simulate the steer_pair and driver schematics.
- Each leaf's configuration: its own extraction, the rest as schematics.
- signoff/stovik_core.toml: the whole core's extraction, with every top-level wire, for full scale
  at tt and slow, both ranges.

## Antennas

signoff runs no antenna rules. `make antenna`, which `make test` runs, extracts the core in Magic
and fails on any area that its `antennacheck` marks (layout/antenna.sh, with its own tests).

## Results

| run | configuration | result |
|---|---|---|
| `signoff run signoff/stovik_core.toml` on commit 83886a0, the core as now drawn but for bias_gen's last 1.4 um | stovik_core | DRC clean in Magic's full rules and KLayout's deck, LVS match of the whole core, full scale on the whole extraction +0.019% at worst (tt, low range), core_area open at 190,332 um2 |
| `make antenna` on commit 7875ac5 | stovik_core | 0 antenna errors |
| Run E, `.ci/run` on commit 7875ac5 | bias_gen, swing_bias, switch_row | SIGNOFF PASS, each with its planted fault caught |
| Run E | stovik_core | SIGNOFF OPEN: DRC, LVS and pex pass, full scale met, core_area open |

unit_array's configuration had not finished in Run E when these notes were written.
