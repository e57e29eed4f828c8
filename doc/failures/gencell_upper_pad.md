# Upper gate pads of the kit generator

## Symptom
Magic and KLayout found met1 under its least area (met1.6) on the upper gate pads of every
L = 0.15 device in bias_gen and bias_helper. With the generator's `topc 0`, which drops those pads,
they found 32 to 74 met1 spacing errors instead.

## Cause
At L = 0.15 the generator's upper gate pad is 0.29 x 0.23 um, 0.067 um2 against 0.083. With
`topc 0` the generator also moves the device off its origin by 0.18 um, so the script's vias and
patches, placed from the origin, crowded the device's own metal.

## Fix
The generator keeps both pads. The script reaches every gate from below and adds met1 on the upper
pad of each L = 0.15 finger, which makes it 0.29 x 0.30 um.

Figures from `signoff run signoff/bias_gen.toml --only drc,lvs`.
