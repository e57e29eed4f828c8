# A native follower alone tracked the corners badly

## Symptom
With VSWH taken from one nfet_03v3_nvt follower, the cell node spread over 0.12 V across the corners.

## Cause
The native device's body sat near 1 V below its source, and its threshold moves differently from the
switch's, so nothing cancelled.

## Fix
The cell-node reference is the difference of an lvt diode and a native follower, NA = VGS(MX) - VGS(MY),
whose shifts with corner, temperature and range largely cancel. The cell node now stays within
0.34 to 0.42 V.

Figures from the swingbias bench, run by signoff sim on the schematic netlists.
