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
