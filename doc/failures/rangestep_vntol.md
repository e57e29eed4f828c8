# One range-step run took 24 CPU-minutes

## Symptom
In the whole run on the extracted array, rangestep at slow, low range took 1462 s, while its other
three runs and every supplystep run took about 20 s. Its record held 6288 points against 737, and
`rusage` gave about 40 Newton iterations for each accepted point.

## Cause
The inverted RANGE gate inside bias_gen (range_b) sits at VSS in the high range. After a change
from the low range it carried about 0.1 uV of solver noise, ten times the bench's vntol of 10 nV,
so Newton could not settle that node and the step kept collapsing. Runs that start in the high
range never showed it.

## Fix
The rangestep deck takes vntol at ngspice's default of 1 uV. Every node above a few tens of mV
still converges on reltol, so VG, VC and the output are untouched: settle_ns stayed at 49674.7 ns
at slow and 57305.6 ns at fast, and the run at slow, low range took 25 s.

Figures from `signoff sim signoff/stovik.toml rangestep --corner slow` and `--corner fast`,
extracted array.

## Second occurrence
The whole run on commit 47eb229, with the enable pin and the VC driver, met it again: rangestep at
slow, low range had not finished after signoff's 30 minutes, and the row range_step had no value.
Its other three runs took about a minute. Saving every node over 0.03 us after the change showed
RANGE_B alone alternating point to point, by 1 to 3 uV, now above the 1 uV vntol. The rest of the
circuit had the same state as a run that reaches the low range by a transient, within 2 uV, apart
from the dump cascodes' sources.

The noise came from the solver. Over 0.4 us after the change the same deck took 11161 Newton
iterations with KLU and 456 with Sparse, ngspice's own solver. Loosening vntol to 10 uV, abstol to
1 pA or reltol to 1e-4 left 2471 to 3509, and changing the inverter's devices gave 448 to 28892 in
no order, so the circuit was not the cause.

The rangestep deck now factors with Sparse. Every run took about a minute, and the figures of the
three runs that had finished with KLU did not move (42801.4 ns at slow, 50205 ns at fast).

Figures from copies of the rangestep decks of that run, at slow and fast, extracted array.
