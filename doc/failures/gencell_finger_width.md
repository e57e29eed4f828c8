# The kit generator drew every finger at the device's whole width

## Symptom
The first extraction of bias_gen found 30,923 errors, nearly all overlaps of device diffusion with
the tap strips of the rows, and LVS shorted every port of bias_gen to the substrate.

## Cause
magic::gencell takes w as the width of one finger. The script passed the schematic's total width,
so MCC's four devices of nine fingers were drawn 90 um tall in rows laid out for 10 um, and MCA,
MCB and the other multi-finger devices likewise.

## Fix
The script passes w / nf to the generator, and places rows from the finger width. Every
multi-finger device now matches the schematic after LVS merges its fingers.

Figures from Magic's extraction of build/layout/bias_gen.mag and `signoff extract signoff/bias_gen.toml`.
