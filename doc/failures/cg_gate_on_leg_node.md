# The common gate's bias landed on a high-range leg

## Symptom
With the common-gate input first in place, the IREF pin sat at -0.30 V at slow and the common gate's
gate read 1 mV, while its feed carried 270 nA (scratch operating point at slow, tt and fast, schematic).

## Cause
The gate net was named VB, and bias_gen.py already names VB the drain of the high-range VC legs MVB,
which the steering pair holds at VSS at RANGE = 0. The two nets merged without a warning.

## Fix
The net is VCG, and the pin now sits at 0.22 to 0.28 V. Net names in bias_gen.py share one namespace
with the nets that mirror_stack makes from each stack's prefix (VB, VB1 and VB2 for MVB), so a new
name must avoid them.
