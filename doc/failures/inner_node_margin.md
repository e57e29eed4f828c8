# The first inner-node capacitor left 46 degrees

## Symptom
With MCI at W=10 L=10 the helper loop's unity gain sat at 52 to 58 kHz and its phase margin at 46 to
54 degrees with no reference capacitance, 28 to 36 degrees with 2 pF (stability bench at slow and
fast, schematic, on the working tree before commit dc59a9e).

## Cause
Two things: the bus pole (the follower's transconductance over the mirror gates) lay too near the
unity gain, and the reference's capacitance fed back through VCG. When the bus rises VCG falls, the
pin follows it, and the reference's capacitance gives charge that MCG no longer takes from IN, which
works against MI and grows with the capacitance.

## Fix
MCI grew to W=20 L=20, about four times the capacitance, and the unity gain fell to 15 to 19 kHz. The
margin is 74 to 77 degrees at the bench's 1 pF, 77 to 80 with none and 68 to 71 with 3 pF
(stability bench at every corner, both ranges, commit 08ea0f5, extracted array).
