# A bulk-tied lvt dump cascode left VCD too close to VDD

## Symptom
With the dump cascode an nfet_01v8_lvt of one unit switch finger (W 0.42, L 0.3) with its body on
VSS, and VCD made by a diode of the same device on VSWH, VCD sat 0.10 V below VDD at ss, 1.62 V,
0 C, low range, and less at the high range. The plan asks for 0.15 V.

## Cause
The cascode's source sits near 0.9 V, so body effect adds about 0.12 V to its threshold, and VCD
is VSWH plus that whole VGS. Widening alone gains only nkT/q per factor of e.

## Fix
The cascode and its replica each sit in their own p-well with the body on the source, the finger is 2 um wide, and the replica MCR runs at half the cells'
density. VCD is now 0.21 V below VDD at slow, high range, and the cell node still moves 0.77 mV or
less between states at IOUT = 0.9 V.

Figures from a scratch operating-point deck of bias_gen, swing_bias, unit_array and one 16-unit
pair at the three corners (schematic), confirmed by the cellnode bench, `signoff sim
signoff/stovik.toml cellnode -j 2`.
