# Switch row

switch_row (spice/switch_row.spice) holds the 19 steer_pairs and their drivers in one column along
the array's VS edge. layout/switch_row.tcl draws it in Magic with plain paint, and
signoff/switch_row.toml judges it alone: DRC, LVS, extraction and the cell-node step of a 16-unit
cell on the extracted row.

![One weight-16 slot, the top one](switch_row_layout.png)

## Outline

| item | value |
|---|---|
| outline | x 0 to 23.3 um, y 0 to 399.8 um |
| area | 9,315 um2 (LVS figure), against the floorplan's guess of 24 um and 9,650 um2 |
| slot pitch | 21 um, 19 slots, 399 um |
| slot order from the bottom | cells 4 to 11, 0 to 3, 12 to 18 |
| metals | li to met4; no met5; met4 only in the VS pads and in straps 10.75 um or more from the left edge |

The deep n-well costs 0.4 um of height at the top (doc/failures/row_top_hole.md) and its column
6.38 um of width, 27% of the area. The 4.5 um that any other n-well keeps from it holds the
output stage's pull-down strip, so it costs nothing more.

## Slot

Columns from the left edge, every slot the same but for the number of fingers.

| x (um) | contents |
|---|---|
| 0 to 2.2 | VS pad on met4, at the slot's middle |
| 2.3 to 2.71 | P-tap strip of the pairs on VSS (doc/failures/row_tap_behind_ring.md) |
| 2.9 to 5.15 | pair strip: MSW below the middle, MSWB above, VS on the shared rows; IOUT bar on the left, gate bars on the right |
| 5.45 to 11.83 | deep n-well column: n-well ring, and in each slot an isolated p-well holding MCD and its body tap |
| 12.0 to 14.9 | VSS tap, VSWL bar, pull-down strip (MDSW below, MDSWB above), SW and SWB bars on met2, A and B gate bars |
| 15.95 to 20.95 | drivers' n-well: pull-up strip (MUSW, MUSWB), VSWH bar, VDD tap, VDDE bar, logic pull-ups |
| 19.6 to 21.6 | logic gap: three met1 tracks and every gate's poly contact |
| 21.6 to 22.71 | logic pull-downs and their VSS tap |
| 22.9 to 23.3 | the cell's input on met2 |

- Every finger is 0.42 um wide (MCD 2 um), one per unit of weight, as in the schematics, and every
  gate in the row runs horizontally. The weight-16 slots are one drawing repeated.
- MSW and MSWB are mirror images about the slot's middle. SW and SWB each run 9.08 um on met2 from
  the driver's bar to the gate contact, also mirror images.
- MCD's rows line up with MSWB's, so DD crosses to MCD on li, and the body tap strip joins the DD
  rows. DD has no met1 over the pair, where it coupled into VS and IOUT
  (doc/failures/dump_drain_coupling.md).
- Delay chain A (M3, M4) with NOR A, and chain B (M5, M6) with NOR B, are translated copies with
  their tracks alike. From the bottom the logic reads chain A, NOR A, the input inverters, the
  header MEH with MSO and MSBO, the EN inverter, chain B, NOR B.
- Each pull-up and pull-down of the output stage share one gate line, 0.35 um over the lvt pull-up
  and 0.15 um over the pull-down, and SW and SWB share the middle VSWH and VSWL rows.

## Wells

| well | extent (um) | number |
|---|---|---|
| deep n-well | x 5.85 to 11.43, y 0.4 to 399.4 | 1 |
| n-well ring, on VDD | x 5.45 to 11.83, y 0 to 399.8 | 1 |
| isolated p-well (hole in the ring) | x 6.88 to 10.4, from 0.6 um below the slot's middle to 0.55 um above MCD's last row (10.4 um tall at weight 16) | 19 |
| drivers' n-well, on VDD | x 15.95 to 20.95, y 0 to 399 | 1 |

The rules are those of the kit's decks: deep n-well 3 um wide, 6.3 um apart; n-well over its edge
0.4 um outside and 1.03 um inside (Magic nwell.5a and 7, KLayout nwell.6); other n-wells 4.5 um
away (Magic); every N-diffusion in an isolated p-well within 15 um of a P-tap in the same well
(LU.2.1). One deep n-well for the row with one hole per slot keeps to these at the least area; one
deep n-well per slot would lose 6.3 um of every 21.

## Rails

met3, the whole row, each labelled at the bottom end.

| rail | x (um) | width (um) |
|---|---|---|
| IOUT | 2.5 to 4.7 | 2.2 |
| VCD | 9.75 to 10.45 | 0.7 |
| VDD | 10.75 to 11.55 and 17.45 to 18.05 | 0.8 and 0.6 |
| VSS | 11.85 to 12.45 and 22.2 to 23.3 | 0.6 and 1.1 |
| VSWL | 12.75 to 13.35 | 0.6 |
| VSWH | 16.45 to 17.15 | 0.7 |
| EN | 20.67 to 21.27 | 0.6 |

The two VDD rails and the two VSS rails are joined by a met4 strap in every slot. The drivers draw
about 0.2 mA each at the peak of an edge, 3.8 mA if all 19 switch at once, and 2 uA on average at
2.6 MS/s. At 0.047 ohm/sq the 1.4 um of VDD and 1.7 um of VSS give 7 and 6 ohm end to end, so the
far slot sees under 15 mV for a nanosecond at the peak and 0.01 mV for the average. VDD and VSS
are labelled on their left rails.

## Ports

In the schematic's order, each a `port make` label in the top cell.

| port | layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|
| VS0 | met4 | 0.00 | 177.40 | 2.20 | 179.60 |
| VS1 | met4 | 0.00 | 198.40 | 2.20 | 200.60 |
| VS2 | met4 | 0.00 | 219.40 | 2.20 | 221.60 |
| VS3 | met4 | 0.00 | 240.40 | 2.20 | 242.60 |
| VS4 | met4 | 0.00 | 9.40 | 2.20 | 11.60 |
| VS5 | met4 | 0.00 | 30.40 | 2.20 | 32.60 |
| VS6 | met4 | 0.00 | 51.40 | 2.20 | 53.60 |
| VS7 | met4 | 0.00 | 72.40 | 2.20 | 74.60 |
| VS8 | met4 | 0.00 | 93.40 | 2.20 | 95.60 |
| VS9 | met4 | 0.00 | 114.40 | 2.20 | 116.60 |
| VS10 | met4 | 0.00 | 135.40 | 2.20 | 137.60 |
| VS11 | met4 | 0.00 | 156.40 | 2.20 | 158.60 |
| VS12 | met4 | 0.00 | 261.40 | 2.20 | 263.60 |
| VS13 | met4 | 0.00 | 282.40 | 2.20 | 284.60 |
| VS14 | met4 | 0.00 | 303.40 | 2.20 | 305.60 |
| VS15 | met4 | 0.00 | 324.40 | 2.20 | 326.60 |
| VS16 | met4 | 0.00 | 345.40 | 2.20 | 347.60 |
| VS17 | met4 | 0.00 | 366.40 | 2.20 | 368.60 |
| VS18 | met4 | 0.00 | 387.40 | 2.20 | 389.60 |
| B0 | met2 | 22.90 | 175.03 | 23.30 | 175.39 |
| B1 | met2 | 22.90 | 196.03 | 23.30 | 196.39 |
| B2 | met2 | 22.90 | 217.03 | 23.30 | 217.39 |
| B3 | met2 | 22.90 | 238.03 | 23.30 | 238.39 |
| U0 | met2 | 22.90 | 7.03 | 23.30 | 7.39 |
| U1 | met2 | 22.90 | 28.03 | 23.30 | 28.39 |
| U2 | met2 | 22.90 | 49.03 | 23.30 | 49.39 |
| U3 | met2 | 22.90 | 70.03 | 23.30 | 70.39 |
| U4 | met2 | 22.90 | 91.03 | 23.30 | 91.39 |
| U5 | met2 | 22.90 | 112.03 | 23.30 | 112.39 |
| U6 | met2 | 22.90 | 133.03 | 23.30 | 133.39 |
| U7 | met2 | 22.90 | 154.03 | 23.30 | 154.39 |
| U8 | met2 | 22.90 | 259.03 | 23.30 | 259.39 |
| U9 | met2 | 22.90 | 280.03 | 23.30 | 280.39 |
| U10 | met2 | 22.90 | 301.03 | 23.30 | 301.39 |
| U11 | met2 | 22.90 | 322.03 | 23.30 | 322.39 |
| U12 | met2 | 22.90 | 343.03 | 23.30 | 343.39 |
| U13 | met2 | 22.90 | 364.03 | 23.30 | 364.39 |
| U14 | met2 | 22.90 | 385.03 | 23.30 | 385.39 |
| IOUT | met3 | 2.50 | 0.00 | 4.70 | 1.00 |
| VSWH | met3 | 16.45 | 0.00 | 17.15 | 1.00 |
| VSWL | met3 | 12.75 | 0.00 | 13.35 | 1.00 |
| VCD | met3 | 9.75 | 0.00 | 10.45 | 1.00 |
| EN | met3 | 20.67 | 0.00 | 21.27 | 1.00 |
| VDD | met3 | 10.75 | 0.00 | 11.55 | 1.00 |
| VSS | met3 | 11.85 | 0.00 | 12.45 | 1.00 |

## Results

From `signoff run signoff/switch_row.toml -j 2` on commit a8c9e7d: SIGNOFF PASS. The bench,
benches/switch_row.sp, is the core's cellnode bench with the row in place of the 19 pairs and the
driver: cell 18 (U14, the top slot) switches from a static input through 2 kOhm, the other 18
inputs are high, and bias_gen, bias_helper, swing_bias and unit_array are schematics. The
schematic column is `signoff sim ... rownode --schematic` at the same corners on the same commit.

| check | limit | result |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 | 0 |
| LVS against spice/switch_row.spice, driver and steer_pair | match | unique match, 2,279 devices |
| wiring capacitance of the extraction | | 2,103 fF |
| planted fault switch_row_iout_open (cell 5's IOUT vias removed) | lvs fails | caught: one net more in the layout |

Cell-node step of the 16-unit cell between its dump and output states, row_cell_node_step, limit
2 mV at IOUT 0.9 V:

| corner | range | extracted (mV) | schematic (mV) |
|---|---|---|---|
| tt | 0 | 0.511 | 0.511 |
| tt | 1 | 0.106 | 0.107 |
| slow | 0 | 0.603 | 0.535 |
| slow | 1 | 0.060 | 0.134 |
| fast | 0 | 0.735 | 0.787 |
| fast | 1 | 0.015 | 0.074 |

The schematic's worst, 0.787 mV at fast, is the core's cellnode figure (0.79 mV in the README).

Cell node in the output state at IOUT 0.6 V, no mismatch (the core's cell_node window is 0.30 to
0.45 V):

| corner | range | extracted (V) | schematic (V) |
|---|---|---|---|
| tt | 0 | 0.3916 | 0.3916 |
| slow | 1 | 0.3284 | 0.3441 |
| fast | 0 | 0.4414 | 0.4258 |

The extracted row agrees with the schematic at tt but sits 16 mV lower at slow and 16 mV higher at
fast. VSWH is the same in both, so the switches' VGS differs between the extraction (16 separate
W=0.42 devices) and the schematic (one device of W=6.72, nf=16) at the process corners. The cause
is not pinned down yet. Once the row is in the core, the cell_node row at slow (0.321 V with
mismatch on the schematic) and at fast (0.426 V) keeps about 5 and 8 mV of margin.

## Wire loads from the extraction

Total capacitance on each net in the extracted netlist of the run above, against the floorplan's
estimates in spice/stovik_core.spice.

| net | extracted (fF) | floorplan (fF) |
|---|---|---|
| SW, SWB of a 16-unit cell | 9.7, 10.2 | 3 |
| SW, SWB of cell 0 | 4.5, 4.6 | 3 |
| VS of a 16-unit cell, inside the row | 5.6 | 2 with the run from the array |
| DD of a 16-unit cell | 11.5 | |
| VSWH | 150 | 200 |
| VSWL | 149 | 0 |
| VCD | 140 | 100 |
| IOUT | 111 | 300 with the run to the pin |
| EN | 75 | 45 with the bias blocks |

SW and SWB carry their gate lines, poly contacts and bars, which the floorplan left out.

## Open

- The core's configuration still simulates the row as schematics with the floorplan's wire loads.
  The row's layout key and the removal of its wire loads come with the assembly.
- The corner offset of the extracted switches against the schematic (Results) is not explained.
- The output error 100 ns after a full-scale edge (vswh_recovery, vswh_recovery_1v2) reads 0.157
  and 0.1225 LSB at slow, range 0, on the extraction before DD moved to li, against 0.1. With DD
  on li a reduced copy of the bench reads 0.114 LSB at 0.6 V (doc/failures/dump_drain_coupling.md).
