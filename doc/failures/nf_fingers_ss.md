# VSWH sits 17 mV higher on the extraction at slow

## Symptom
The swing_bias bench on the extraction of swing_bias reads VSWH at 0.965 V at slow, high range,
against 0.948 V on the schematic, and the least margin above saturation (MP2) falls from 126 to
109 mV. NA agrees within 1 mV; NR, the replica switch MR's gate, carries the whole difference.

## Cause
At the ss corner the kit's models give a device written as W=1.68 nf=4 (lvt, L=0.3) 42% more
current than the four W=0.42 fingers that the layout draws and Magic extracts (0.79 against
0.56 uA at MR's bias). At tt the two forms agree within 0.3%. MR then needs 16 mV more gate drive
on the extraction.

## Fix
None in swing_bias: the extraction still meets both rows at slow. MR replicates the cells'
switch fingers, so VSWH tracks the cells again once the switch row is extracted too; until then
a bench that mixes the extracted swing_bias with steer_pair schematics carries the 17 mV.

Figures from `signoff sim signoff/swing_bias.toml swing_bias --corner slow` with and without
--schematic (commit 8de905a), and a one-device operating point of MR in both forms on the same
corner files.
