# Wake reading rang under the trapezoidal rule

## Symptom
In Run E (the whole run on commit 7875ac5, every block extracted) the wake deck at tt, low range,
ended 400 us after EN rose 0.565 LSB below full scale's operating point, so the settling search
found no settled point. The wake and wake_op rows, and the model and modelfit rows that take their
wake time from the same deck, had no value, and the vg_legs_short fault could not be judged.

## Cause
The reading, not the circuit. The wake deck holds IOUT with an ideal source and reads that source's
current at single time points. Under the trapezoidal rule the current of a capacitance on a node
held fixed obeys i(n) = (2C/h)(v(n) - v(n-1)) - i(n-1), so once the wake's transient has passed
each step only flips the sign of the residue it left, which never decays. At the deck's 1 us steps
from 150 us on, -i(vout) alternated between -0.572 and +0.574 LSB about the operating point
(`signoff sim signoff/stovik.toml wake --corner tt --at range=0` on commit bbfd49e), while the mean
of neighbouring points stayed on it. At the other corners and ranges the residue happened to sit
under 0.5 LSB, so their searches ended, with a few microseconds of error.

The note first suspected the dump drains of the drawn row, which have no DC path with their switches
off. That was wrong: the transient and the operating point agree once the ringing is removed.

The startup, rangestep, supplystep, rejection and swingbias decks already ran Gear for the same
ringing (doc/bias_gen.md, "Ringing in the step curves"). The wake deck was written after them
without it. The other transient decks read IOUT through the 5 kOhm load, not an ideal source.

## Fix
- The row wake_tail_step reads the largest difference between neighbouring points of the wake
  deck's output over its last 100 us (at most 0.05 LSB, a tenth of the wake band). On the record
  above it reads 1.131 LSB.
- The wake deck runs Gear integration. At tt, low range, the output then sits within 0.0003 LSB of
  the operating point from 150 us on and settles in 76.9 us. The circuit is unchanged.

## Results
Run F (`signoff sim signoff/stovik.toml wake modelfit model -j 8` on commit 5f19d3a, every block
extracted as in Run E) gives the wake deck at each corner:

| corner | range | full scale within 0.5 LSB | wake_tail_step | overshoot |
|---|---|---|---|---|
| slow | 0 | 77.4 us | 4.3e-7 LSB | 1219 LSB |
| slow | 1 | 60.5 us | 2.9e-7 LSB | 1870 LSB |
| tt | 0 | 76.9 us | 4.5e-7 LSB | 2095 LSB |
| tt | 1 | 62.3 us | 1.0e-6 LSB | 3537 LSB |
| fast | 0 | 81.9 us | 4.3e-7 LSB | 3333 LSB |
| fast | 1 | 66.2 us | 1.1e-7 LSB | 4502 LSB |

The model row reads 0.0145 LSB at tt, and the modelfit rows are met at every corner (datasheet,
Run F).
