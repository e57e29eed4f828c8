# Switched-off legs leaked into VG

## Symptom
With the high-range legs switched off by taking their lvt cascode gates to VDD, VG carried 3.9%
more current than 8 x IREF at ff, 70 C, low range.

## Cause
An lvt cascode with VGS = 0 still conducts a few nA at the fast corner, hot.

## Fix
The cascode gates stay at VCP, and a transmission gate in each switched group's drain disconnects
the leg from VG.

Figures from the bias bench, run by signoff sim on the schematic netlists.
