# Some narrow sizes stop ngspice at ss

## Symptom
nfet_01v8 W=0.42 L=20, and some pfet_01v8 of W 0.5 um or less with L=20, stop the run with a fatal
model parameter check at the ss corner.

## Cause
The kit's binned models for these sizes take a parameter out of range at ss.

## Fix
These sizes are avoided.

Figures from the bias bench, run by signoff sim on the schematic netlists.
