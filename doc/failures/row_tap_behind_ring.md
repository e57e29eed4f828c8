# The pair strip had no substrate tap in reach

## Symptom
The first draw of switch_row failed Magic's full rules with 501 errors of LU.2, one for each finger
of every MSW and MSWB: N-diffusion farther than 15 um from a P-tap.

## Cause
The pairs' only P-tap was the VSS strip of the output stage, 7.4 um to their right, but the n-well
ring of the dump cascodes' deep n-well lies between them. Magic's reach for LU.2 does not cross an
n-well, so the strip counted as absent.

## Fix
A P-tap strip of its own runs along the left of the pairs (x 2.3 to 2.71 um) and reaches the VSS
rail in every slot on a met2 jumper under the rails. Any block that puts a deep n-well between a
device and its tap needs the same.
