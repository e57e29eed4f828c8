# Unequal delay chains crossed SW and SWB far below VSWH

## Symptom
On the rising edge SW and SWB crossed 170 to 650 mV below VSWH.

## Cause
The two make-before-break chains had different lengths, so one edge lost its overlap.

## Fix
Two equal chains, with SW from NOR(IN, IN delayed) and SWB from NOR(INB, INB delayed), so the
rising output always leads on both edges.

Figures from the driver bench, run by signoff sim on the schematic netlists.
