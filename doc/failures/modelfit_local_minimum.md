# The step fit settled in a wrong basin

## Symptom
On a step drawn from the fit's own equations (delay 2.5 ns, pole 11.8 ns, cell-node lag 9 ns with a
share of 0.2), the fit returned a lag of 0.7 ns with a share of 2.4 and a residual 200 times that of
the true parameters.

## Cause
- The delay grid was 1 ns coarse. The gate charge enters as a jump at the delay, so a delay off by
  half a grid step costs more than a wrong lag, and the search kept the wrong lag's basin.
- On a uniform 0.25 ns grid the delay and the jump's size trade against each other: any delay
  between two grid points fits equally well.

## Fix
The delay grid is 0.25 ns, the lag grid 31 steps, and all lags of one delay and pole are solved in
one batch, so the search costs no more than before. The record is sampled every 0.1 ns over the
first 20 ns after each edge and every 0.5 ns after, each point weighted by its own span of time. The
test draws such a step and holds the fit to 0.1 ns of delay and 1% of the pole.

Figures from tests/test_modelfit.py.
