# The cell node straps crossed the VG and VC tracks

## Symptom
The first extraction gave each unary cell node 2.4 fF to VG and the VS18 node 8.4 fF, 44 fF over the
19 cell nodes, about the 45 fF that the kick budget had blamed on the wiring.

## Cause
The VG and VC tracks of each row ran in met2 under the met3 cell node straps at the right edge, a
crossing in every row. VS18's strap also ran beside the VDIODE strap and 2.3 um from the VG strap over
the array's height, and VDIODE is VG in the core.

## Fix
Past the array the VG and VC tracks drop to met1 under a met2 VSS plate, a met3 VSS strap separates
VS18 from the VG strap, and VDIODE leaves on the left beside VG and VC behind a shield track. Each
unary cell node now has 1.6 fF to VG, 25.5 fF over all 19; what is left is 0.1 fF inside each unit,
between the drain contact and the source device's gate.

Figures from `signoff extract signoff/unit_array.toml unit_array`, extracted, capacitance only.
