# The top slot's p-well hole came too close to the deep n-well's end

## Symptom
After the tap fix, one error of nwell.5a/nwell.7 remained, at the top of the row: the n-well did
not overlap the deep n-well by 1.03 um inside its edge above the hole of cell 18.

## Cause
A weight-16 dump cascode fills its slot's upper half, so its hole in the n-well ring ends 0.67 um
below the slot's top edge, and the deep n-well ended 0.4 um below the row's top.

## Fix
The deep n-well runs 0.4 um past the row's top and the ring 0.8 um past it, so the row's outline
is 399.8 um tall against 399 for its 19 slots.
