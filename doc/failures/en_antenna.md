# EN gates on long runs with no diode

## Symptom
Magic's antenna check (`layout/antenna.sh`) marked EN in both bias cells on commit 0406c79. The
marks come from `antennacheck debug` on the extracted leaves.

| cell | plane | gate | ratio, limit 400 |
|---|---|---|---|
| bias_gen | metal4 | MPDU, MENP and MENN | 461 |
| bias_helper | metal3 | MENN alone | 970 |

In the assembled core the same two nets fail again (970 at metal3, 710 at metal4 with the core's EN
pin run).

## Cause
EN reaches no diffusion inside either cell. Its gates are small (L 0.15 W 0.42 inverters, the
L 0.5 W 0.42 pull-ups), and each row's gate track runs on met3 from the EN riser across the row.
In bias_helper, MENN's met3 track alone is about 36 um long. The riser on met4 then joins every EN
track and the core's run.

## Fix
A kit diode sky130_fd_pr__diode_pw2nd_05v5 (0.45 x 0.45 um, area 0.2025 um2, perimeter 1.8 um)
from EN to the substrate sits under MENN's gate pad in each cell. It is joined to the pad on met1
and drawn by `antenna_diode` in the cell's script. The schematic carries it as DEN. MENN's own
met3 track is then protected, and at metal4 the diode protects every EN gate of the cell and
the core's run. The diode is reverse-biased at VDD with EN high and sits at 0 V with EN low.

After the fix `antennacheck debug` reports no violation in either leaf or in stovik_core.
`layout/antenna.sh` counts Magic's feedback entries, which hold the extraction notes too.

| cell | entries before (0406c79) | antenna marks before | entries after | antenna marks after |
|---|---|---|---|---|
| bias_gen | 18 | 12 | 7 | 0 |
| bias_helper | 12 | 12 | 1 | 0 |
| stovik_core | 128 | 58 | 72 | 0 |

Figures from `layout/antenna.sh` and `antennacheck debug` on Magic's extraction of the drawn cells.
The core's remaining entries are extraction notes: 64 in swing_bias, 6 in bias_gen and one per diode.

## Open
Magic 8.3.629 gives every pw2nd diode the extraction note "Could not determine device boundary",
and `antenna.sh` counts every feedback entry. The kit's own sky130_fd_sc_hd__diode_2 gets the same
note. Each cell therefore still counts 1. bias_gen also counts the 6 notes "device missing 1
terminal" on its two dummy mirror strips. Those strips are painted in the cell with every
terminal on one met1 column, so each gate sees one node on both sides. None of these notes is an
antenna mark.
