# VSWH drooped 12 mV with 42 pF of decoupling

## Symptom
A full-scale edge drooped VSWH by 12 mV, four times the 3 mV budget.

## Cause
- The follower gate coupled through the follower's gate capacitance and drooped with the rail.
- With make-before-break, the falling outputs' pull-ups return their charge only after the rising
  ones have drawn theirs, so the peak draw is twice the net, 0.3 pC against the 0.13 pC planned.

## Fix
MCF holds the follower gate, the pull-up bodies sit on VDD (a third less charge), the delay is
shorter, and MC gives 16,200 um2 (about 120 pF) of MOS decoupling. The droop is 2.3 to 2.9 mV.

Figures from the swingbias bench, run by signoff sim on the schematic netlists.

## At the crossings again
`make crossings` on commit 9f97f4f read a droop of 3.20 mV at fs, 1.62 V, 0 C, high range, against
2.75 mV at the same crossing on commit 95f4470 after MC grew to 18,000 um2. Since then the VSWH
follower runs at 4 times IBIAS to meet the 28 uW power row, so it returns less of the edge's charge
while the edge lasts. The sign-off corners read 2.80 mV at worst (fast, high range), and the output
error 100 ns after the edge reads 0.026 LSB at that crossing against 0.1.

No fix is in yet. About 10% more MOS decoupling on VSWH would bring the droop under 3 mV, and it
is to be sized when swing_bias is drawn, where that area is counted. The crossing stands in
signoff/pending as vswh_droop_crossings.

Figures from `make crossings` (signoff sim at the four crossings, schematic blocks, extracted array).

## Mended with a MIM capacitor
CM, 10 MIM capacitors of 30 x 30 um (about 18 pF, met3 to met4) drawn over MC, adds 13% to VSWH
with no area. The swingbias bench on the schematic blocks (commit 8de905a) then reads:

| corner | run | droop |
|---|---|---|
| fs, 1.62 V, 0 C | `signoff sim crossings/stovik_crossings.toml swingbias --corner fs_cold --samples 0` | 2.83 mV |
| tt | `signoff sim signoff/stovik.toml swingbias --corner tt` | 2.40 mV |
| slow | the same at slow | 2.30 mV |
| fast | the same at fast | 2.51 mV |

Every other row of the bench holds at those corners. The extraction of swing_bias alone reads
2.32 mV at slow, high range (`signoff run signoff/swing_bias.toml`, commit 9fef9d1). Wire
resistance, which no extraction here carries, takes the crossing over 3 mV again
(doc/failures/vswh_series_resistance.md).

## With the drawn switch row
The switch row's extraction puts about 10 fF on each 16-unit cell's SW and SWB (3 fF estimated), so
a full-scale edge draws more charge from VSWH. With the extracted swing_bias and the drawn row the
droop read 2.98 and 3.18 mV at slow, ranges 0 and 1, and VSWH sat 2.4 mV under its operating point
590 ns after the edge at slow, range 0.

Fix: CM now fills the VSS plate, 14 MIM capacitors of 30 x 46.5 um in 7 columns (about 39.5 pF
typical against 18.2 pF), with no area added (commit 0be4b6e). Its first drawing left a reversed
via2 box under the seventh column of the lower row, past that row's end (27 capm.8 errors in
Magic); commit a885c52 skips such gaps.

| attempt | run | corner | range 0 | range 1 |
|---|---|---|---|---|
| before, 10 MIM of 30 x 30 um | the same bench on b3c09a1 | slow | 2.98 mV | 3.18 mV |
| 14 MIM of 30 x 46.5 um, 0be4b6e | `signoff sim signoff/stovik.toml swingbias --corner slow` | slow | 2.59 mV | 2.77 mV |
| the same, a885c52 | the same at tt | tt | 2.69 mV | 2.89 mV |
| the same, a885c52 | the same at fast | fast | 2.78 mV | 2.99 mV |

Figures from the extracted leaves joined by stovik_core.spice. Fast, high range keeps only
5 uV to its limit.

The recovery is faster, not slower. At slow, range 0, VSWH 599 ns after the first edge sits
2.10 mV under its operating point against 2.37 mV, and VSWH 100 ns after the second edge 4.42 mV
under its level before the first against 5.01 mV. The comparison ran the bench's deck by hand on
the extraction of 0be4b6e, once as drawn and once with CM put back to 10 units of 30 x 30 um.
The hand run with 10 units read a droop of 2.97 mV, close to the 2.98 mV of b3c09a1. The vswh_recovery rows still miss
(0.161, 0.169 and 0.191 LSB at slow, tt and fast, range 0) and are not this fix's.

| row, extracted leaves | slow | tt | fast |
|---|---|---|---|
| swing_bias_margin | 108.8 mV | 294.6 mV | 235.6 mV |
| swingbias_start | 0.41 uV | 0.37 uV | 0.43 uV |
| off_switch | 11.1 ppm | 11.2 ppm | 12.2 ppm |
| swing_bias current, range 0 | 2.98 uA | 2.99 uA | 2.99 uA |

`signoff run signoff/swing_bias.toml` on a885c52 passes (droop 1.63 and 1.75 mV with the schematic
row). The crossing fs_cold was not rerun.
