# Single W=3 L=20 PMOS unit matched poorly

## Symptom
The full-scale sigma came out at 1.37%, or 4.1% at 3 sigma, above the 3% random budget.

## Cause
At 40 nA a W=3 L=20 pfet_01v8 runs in moderate inversion (gm/Id near 13 /V), so its threshold
mismatch shows almost fully in the current.

## Fix
Each PMOS unit is three W=1 L=20 devices in series, 60 um2 in strong inversion. The full-scale
sigma fell to 0.83%.

Figures from the linearity bench, 20 mismatch samples at the slow corner, run by signoff sim on the
schematic netlists.
