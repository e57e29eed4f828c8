# A bench probe of MID failed on the extracted array

## Symptom
A deck that printed `v(xarray.xr01c01.mid)` stopped with "vector xarray.xr01c01_mid is not
available" once the array was extracted, though the layout carried a label of that name.

## Cause
MID has no metal. The sign-off extraction keeps labels on metal only, and the units of one cell are
interchangeable, so the net matched to that schematic name is not unique and gets a net name from its
position.

## Fix
Benches probe MID on a unit_source of their own, biased from the same VG, VC and cell node. The bias
bench does so (`xmid`); the array bench prints no MID.
