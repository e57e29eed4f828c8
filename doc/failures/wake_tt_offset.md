# Wake at typical ends off full scale on the drawn blocks

## Symptom
In the whole run on commit 7875ac5, with every block simulated as its extraction, the wake deck at
tt, low range, ends 400 us after EN rises with the output 0.565 LSB below full scale's operating
point (10.2019 uA). The error holds at -0.57 LSB from 150 us to the deck's end, so the settling
search finds no settled point and the wake row has no value. The other five corners settle in 61
to 82 us. The modelfit and model benches take their wake time from the same deck at tt and give no
value either.

## Cause
Not found yet. The transient settles to a level that the operating point does not give, which
points at a node with no DC path. The first suspect is each pair's dump drain DD in the drawn row:
with its switch off it is held only by the dump cascode's subthreshold current and the switches'
leakage, which the drawn row's fingers raise about tenfold against the schematic (off_switch).

## Fix
None yet. The rows stand in signoff/pending.
