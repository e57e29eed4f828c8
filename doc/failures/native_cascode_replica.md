# A native dump cascode cannot be biased by a diode replica

## Symptom
With nfet_03v3_nvt (W 1, L 0.5 a finger) as the dump cascode and a diode of the same device on
VSWH making VCD, the dump switch's drain sat at 1.04 to 1.21 V instead of near 0.9 V, and the cell
node still stepped 3.1 to 5.1 mV between states at IOUT = 0.9 V.

## Cause
At these current densities the native device needs a VGS of -0.15 to -0.35 V in saturation. A
diode-connected replica cannot go below VDS = VGS = 0, so it sits in triode near zero volts and
VCD lands on VSWH, well above the gate voltage that the cascode needs.

## Fix
The cascode is an lvt device with its body on its source (see the note on dump cascode headroom),
whose positive VGS a plain diode replica reproduces.

Figures from a scratch operating-point deck of bias_gen, swing_bias, unit_array and one 16-unit
pair at tt, ss and ff, both ranges (schematic).
