# A full-scale step kicked VC and slowed settling at the high range

## Symptom
The rising full-scale step settled in 290 to 400 ns at the high range, against 150 ns, with a tail of
0.7 LSB that decayed over about 700 ns. VC fell 2.5 mV and VG 0.17 mV after the step.

## Cause
Every cell switching at once disturbs its cell node, which couples through the 263 cascode gates into
VC. VC is the gate of a weakly biased diode and carried only the cascode gates, so it moved and took
MID, and through each source's gate-drain capacitance VG, with it.

## Fix
MCV, 25 pF of lvt MOS capacitance from VC to VSS in bias_gen. The step now settles in 82 to 99 ns
at every corner in both ranges (settling bench, schematic).
