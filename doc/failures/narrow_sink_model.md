# The helper's sink had no model at the slow corner

## Symptom
The bias bench converged at tt but not at ss. Every operating point fell through gmin and source
stepping into the transient op and never finished, even for the sink alone with its nodes held by
sources.

## Cause
The sink was first a W=0.42 L=100 nfet_01v8, then six W=0.42 L=20 in series. The kit's nfet_01v8 bins
stop at L=20, and at ss a W=0.42 device finds no valid model, which ngspice reports only as a failed
operating point.

## Fix
Five W=0.5 L=20 devices in series. The helper now converges at every corner (bias bench, signoff sim
at tt, slow and fast, schematic).
