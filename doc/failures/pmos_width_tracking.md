# Mirror copies drawn as fingers lost their ratio at the corners

## Symptom
Drawing each k-unit VG leg as one k-finger device moved the diode current against 8 x IREF by
+1.2% at ss, 0 C and -1.1% at ff, 70 C, where separate W=1 units gave under 0.01%. Earlier, legs of
another width (W=1.5 L=10) carried 1.5 times the unit current.

## Cause
The kit scales each device's corner shift of threshold by its total width and length, so devices of
another total width do not track the W=1 input device across corners.

## Fix
Copies that must track the input stay separate W=1 L=20 units (an instance bus). Only the IBIAS
legs, which need no such accuracy, are drawn in fingers.

Figures from the bias bench, run by signoff sim on the schematic netlists.
