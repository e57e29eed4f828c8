# The noise analysis lost its operating point

## Symptom
The first noise deck ran its `op` (with dynamic gmin stepping) and then stopped inside `noise` with
"Too many iterations without convergence"; no noise plot was written.

## Cause
.noise solves its own operating point again, and with Sparse in place of KLU the default limit of
100 Newton iterations at each gmin step is too few for the core at reltol 1e-5. The deck also gave
the input source no AC value.

## Fix
The deck sets `itl1=1000` beside `sparse`, and VOUT carries `ac 1`. Both ranges then converge at
tt, and the integrated noise (5.72 nA at low range) agrees with a trapezoid sum of the written
spectrum to 0.1%.

Figures from `make noise` (signoff sim of the noise bench, tt, extracted array).
