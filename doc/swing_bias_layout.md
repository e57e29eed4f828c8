# swing_bias layout

layout/swing_bias.tcl draws the block in plain Magic paint, with no subcells. `make layout`
writes build/layout/swing_bias.mag and .gds, and `signoff run signoff/swing_bias.toml` judges it
alone.

![swing_bias layout](swing_bias_layout.png)

## Floorplan

Bottom up:

- **Decoupling array.** MC as 60 fingers of W 50, L 6, with MCF (2 fingers of W 50, L 5, on NF)
  and MCV (2 fingers of W 50, L 10, on VCD) at the ends of its two rows. P-tap columns every 4
  fingers keep each N-diffusion within 15 um of a tap. Gates are contacted by poly bars above and
  below each row; sources, drains and taps go to VSS through met2 straps and a met3 plate.
- **MIM capacitor CM.** Fourteen MIM capacitors of 30 x 46.5 um, in 7 columns and 2 rows, fill
  the VSS plate, their top plates joined by one met4 sheet on VSWH that covers the whole array.
  Each row stops 0.5 um short of the plate's edge and of the holes for the VSWH islands between
  the rows. via2 under a MIM capacitor is illegal (capm.8), so the straps reach the plate only in
  the 2 um gaps between the columns and at the plate's ends. capm.6 bounds only shapes wider than
  40 um both ways, so 30 um columns may run the whole row's height.
- **VSWH feed.** The met4 sheet also feeds the gate bars: a met3 strip with via stacks along each
  edge bar, and seven met3 islands in holes of the plate on the two middle bars. The sum from the
  port to MC is 1.04 ohm, and 0.32 ohm on the VSS side, written beside the plate in the script
  (doc/failures/vswh_series_resistance.md).
- **Channel.** 14 horizontal met2 tracks, one per net (VSWH NF VCD VSS IBIAS PB NA NX NR NC VDDF ENB
  EN VDD).
- **Device row.** The IBIAS mirrors, MX, the enable devices, MR and the native MY on the substrate
  with P-tap columns between them; one deep n-well; the PMOS in one n-well with its tap row; RS.
  Every terminal drops by a met1 riser onto its track. The antenna diode DEN on EN sits above
  MENN's gate contact.
- **Straps and ports.** VSWH, NF and VCD reach the array's gate bars by met3 straps at its sides,
  1.2 um or more from the plate (capm.2b); the VSWH strap is doubled on met4. Ports are met3 stubs
  from the top edge down to their tracks, and VSWH is met4.

Mirror devices keep the schematic's W=1 fingers so that their ratios hold.

## Isolated p-wells

One deep n-well (42.6 x 16.2 um) holds three p-wells split by n-well bars 1.5 um wide. The n-well
ring overlaps the deep n-well 0.5 um outside and 1.5 um inside (nwell.5a asks 0.4 and 1.03), and
its N-tap on the top side joins the PMOS tap row on a met1 rail to VDD. The PMOS n-well sits 4.5 um
from the deep n-well (nwell.7).

| p-well | devices | body |
|---|---|---|
| 1 | MFR | NR |
| 2 | MF | VSWH |
| 3 | MFC, MCR, with a P-tap at each end (LU.2.1) | NC |

## Outline and ports

The outline runs from (0.3, 0.2) to (245.7, 136.8) um: 245.4 x 136.6 um, 33,522 um2 by LVS. met5 is
free. met4 covers the array (x 0.5 to 238.1, y 0.2 to 105.1) and the VSWH strap (x 0.5 to 8.5) up
to the top edge. Every port is a label on the top edge, in the schematic's order.

| index | port | layer | rectangle (um) |
|---|---|---|---|
| 1 | IBIAS | met3 | (20.0, 134.8) to (22.0, 136.8) |
| 2 | VSWH | met4 | (0.5, 134.8) to (8.5, 136.8) |
| 3 | VSWL | met3 | (230.7, 134.8) to (232.9, 136.8) |
| 4 | VCD | met3 | (150.0, 134.8) to (152.0, 136.8) |
| 5 | EN | met3 | (175.0, 134.8) to (177.0, 136.8) |
| 6 | VDD | met3 | (222.8, 134.8) to (224.8, 136.8) |
| 7 | VSS | met3 | (100.0, 134.8) to (108.0, 136.8) |

The VSS stub is part of the MIM bottom plate, so any other met3 of the level above keeps 1.2 um
from it and from the plate (x 5.3 to 238.1, y 2.9 to 102.5).

## Area

| part | area (um2) |
|---|---|
| decoupling array with its plate and VSWH strips, 232.8 x 104.9 um | 24,420 |
| its gate area (MC, MCF, MCV) | 19,500 |
| channel, device row, wells and side straps | 9,100 |
| block | 33,522 |

The floorplan's estimate was 19,800 um2. The block is 13,700 um2 larger, which brings the
floorplan's total for the core to about 0.149 mm2 against the 0.15 budget.

## Results

Run `signoff run signoff/swing_bias.toml` on commit a885c52 (SIGNOFF PASS, the droop rows below),
and on commit 9fef9d1 (SIGNOFF PASS, the rest): zero DRC errors in KLayout and Magic, an
LVS match, and the swing_bias bench on the extraction (capacitance only) at slow, 1.62 V, 0 C. The
schematic figures come from the same bench with --schematic.

| row | range | extracted | schematic | limit |
|---|---|---|---|---|
| least margin above saturation | 0 | 209.1 mV | 226.9 mV | 50 mV or more |
| least margin above saturation | 1 | 108.8 mV | 126.2 mV | 50 mV or more |
| VSWH droop on a full-scale edge | 0 | 1.63 mV | 2.13 mV | 3 mV or less |
| VSWH droop on a full-scale edge | 1 | 1.75 mV | 2.30 mV | 3 mV or less |

The schematic droop figures are from 9fef9d1, with 10 MIM units. With the drawn switch row, the
swingbias bench of signoff/stovik.toml reads a droop of 2.59 to 2.99 mV over the three corners and
both ranges (doc/failures/vswh_droop.md).

MP2 sets the least margin in both. The extraction puts VSWH 17 mV higher at slow
(doc/failures/nf_fingers_ss.md). The extraction has no wire resistance: with the 1.4 ohm summed by
hand in series with MC, the droop reads 2.73 mV at slow and 3.80 mV at fs, 1.62 V, 0 C, high range
(doc/failures/vswh_series_resistance.md, signoff/pending).

A planted fault (tests/faults/follower_body_on_vss.patch) puts MF's p-well on VSS; LVS refuses it.

## Antennas

EN reaches no diffusion in the block, and its met2 track runs the block's width, so its three
gates broke Magic's antenna rule (ratio 527 against 400). DEN, a 0.66 x 0.66 um
sky130_fd_pr__diode_pw2nd_05v5 on EN, is joined to MENN's gate riser at li and met1 and sits in
the schematic too (doc/failures/en_antenna.md). Every other net reaches a drain or source.

| entries of `layout/antenna.sh swing_bias` | 0406c79 | 00fb125 |
|---|---|---|
| antenna errors | 18 | 0 |
| extraction notes on MC, MCF, MCV and DEN | 64 | 65 |

The script prints the sum of the two lines, because it counts Magic's whole feedback.

The bench (benches/swing_bias.sh) probes every MOS finger of the netlist it is given, because the
extraction renames devices; the decoupling and the enable devices are left out, as in the system
bench. It reads 66 fingers on the extraction and 16 devices on the schematic.
