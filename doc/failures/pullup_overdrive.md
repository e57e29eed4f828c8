# A pfet_01v8 pull-up kept 0.13 V of overdrive at the slow corner

## Symptom
The driver pull-up, sourced from VSWH near 0.9 V, kept only 0.13 V of overdrive at ss, 1.62 V, 0 C.

## Cause
The source sits at VSWH, not VDD, so a regular threshold eats most of the gate drive.

## Fix
pfet_01v8_lvt pull-ups, L = 0.35, which keep 0.36 V or more at the slow corner.

Figures from the driver bench, run by signoff sim on the schematic netlists.
