# Plain PMOS input diode does not fit at 1.62 V

## Symptom
At the slow corner a pfet_01v8 diode needs 1.1 to 1.3 V of VSG at 40 nA. A leg that matches the
diode's VSD and also carries a cascode left no room above VG.

## Cause
The long-channel input device runs in strong inversion, so its VSG is large, and the plan put the
diode connection directly on it.

## Fix
The diode connection is taken over the input cascode (MIC), so the input device runs at exactly
the legs' VSD, and the cascodes are pfet_01v8_lvt.

Figures from the bias bench, run by signoff sim on the schematic netlists.
