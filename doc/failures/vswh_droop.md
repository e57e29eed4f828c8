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
