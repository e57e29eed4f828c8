# The whole CI run went over 150 CPU-minutes and 30 minutes

## Symptom
Four whole `.ci/run` runs on clean clones took different CPU time on 8 cores. The first two gave
the same figures and verdicts, and so did the last two:

| commit | wall (min) | CPU (min) | function ramps (CPU-min) | linearity (CPU-min) |
|---|---|---|---|---|
| 48c0ce9 | 23.6 | 140 | 37.7 | 22.4 |
| 9c01975 | 25.5 | 159 | 43.4 | 30.9 |
| 3753c93 | 49.5 | 307 | 80.9 | 49.7 |
| 188b524 | 51.6 | 317 | 78.1 | 56.3 |
| 1980a33 | 49.2 | 304 | 78.4 | 47.1 |
| 9f97f4f | 46.9 | 292 | 47.7 | 46.9 |

The second is over the 150 CPU-minute target. The last two, after the VC follower of bias_gen took
10.24 uA at the low range, are over both the 150 CPU-minute target and the 30-minute aim. The
commits between the first two changed no deck and no netlist, and the scripts that they touched
gave the same output before and after (the model bench's figure, the Monte Carlo output and the gate
netlist).

## Cause
- The first two runs did the same work, eight simulator runs at a time, so the 14% between them is
  the speed of the host. This machine is a KVM guest whose host we do not see, and nothing else of ours ran
  during the second run.
- The last two runs met a host about half as fast. There the unit bench of commit 58e5944, whose
  circuits the first two runs judged, took 4.1 CPU-minutes for its 200 runs at slow, eight at once,
  against 2.3 in the run on 48c0ce9. The same bench of 3753c93 took 4.6, so the new follower costs
  about 10% and the host the rest.
- The CPU time of a run grows with the number of runs at once. Two tt function ramps with their
  operating-point decks, four ngspice processes at once, took 4.7 CPU-minutes a ramp; in the whole
  run, eight at once, the six ramps averaged 6.3 and 7.2 CPU-minutes.
- The short mismatch runs suffer most. A linearity run spends 2.0 s reading and expanding the kit's
  mismatch models of its 853 devices and 0.7 s in its operating point with two runs at once, and took
  3.4 s and 4.6 s a run in the two whole runs.
- The work itself has a floor: about 1,000 simulator runs, six full ramps and one more in the model
  bench, each ramp about 17000 time points on 7437 equations (ramp_time.md).

## Attempts
1. The ramp steps of ramp_time.md: fewer devices, KLU, digital stimulus, reltol 1e-4 and trtol 7
   for the ramp decks. They took a ramp from 27 to 5.4 CPU-minutes at tt (6.3 on average in the
   whole run on 48c0ce9) and the whole run under 150 on 48c0ce9.
2. Device bypass in the ramp decks cut 35% of their time and moved the held values by up to
   0.15 LSB, so it was rejected (ramp_time.md, fourth step).
3. trtol 7 in the settling deck, as in the ramp decks: the settling figures moved 0.013 ns at most
   and the time did not change (157 against 156 CPU-seconds for the two slow runs). The deck's
   1 ns maximum step sets its time points, so the change was not kept.

## Status
The targets stay open in signoff/pending with the figures of the last whole run, 627 CPU-minutes and
94.2 minutes on da9309a (below), beside the best, 140 CPU-minutes and 23.6 minutes on 48c0ce9 before
the blocks were drawn. doc/failures/ci_two_core_time.md gives what a 2-core runner would take.
Cutting mismatch samples or corners would weaken the rows, so it is not done.

Figures from the two whole CI runs (`/usr/bin/time` around `.ci/run`, user and system) and from
`signoff sim` of the settling bench and a scratch copy of it at slow, extracted array. The unit
bench figures are from `signoff sim signoff/stovik.toml unit --corner slow -j 8` on clean builds of
58e5944 and 3753c93, one after the other on the same host.

## Over CI's 7200 s
The whole run on commit def2504 took 148.8 minutes and 794 CPU-minutes here, and on the CI runner
it had not ended after its 7200 s. Three parts made it long:

- The swingbias bench took 143 CPU-minutes, 23 to 25 minutes a run on Sparse with eight runs at once,
  and over 40% of its simulated time fed no row (solver_traps.md).
- signoff plants the faults side by side and gives each fault's rerun the cores divided by the
  number of faults. With five faults in signoff/stovik.toml each rerun had one core, so
  vg_legs_short ran modelfit's three corners one after the other while the other faults were done
  within minutes. The faults took 36.5 minutes with most cores idle.
- The tests and the other five configurations ran one after the other, about 22 minutes, before
  and after stovik.

### Fixes
- The swingbias deck factors with KLU and stops after its two full-scale edges. The margin, droop
  and recovery rows kept every printed digit, and the bench fell to 38 CPU-minutes.
- range_dump_gate touches bias_gen alone and moves to signoff/bias_gen.toml, whose ratio row
  catches it at -100%. With four faults in stovik each rerun has two cores.
- `.ci/run` starts the tests and the other configurations once stovik's spec line is printed, at
  -j 4 beside the faults, with the tests in a lane of their own.

### Result
| part | def2504 | da9309a |
|---|---|---|
| whole `.ci/run`, wall | 148.8 min | 94.2 min |
| whole `.ci/run`, CPU | 794 min | 627 min |
| stovik spec rows, wall | 92.2 min | 70.4 min |
| stovik spec rows, CPU | 700 min | 545 min |
| stovik faults, wall | 36.5 min | 21.3 min |
| tests and other configurations outside stovik's run | about 22 min | none |

Every value of signoff/stovik.toml's 1622 equals that of def2504's run but the swingbias bench's
off_ppm (within 0.02%) and start (within 0.4 nV). The verdicts are the same: SIGNOFF OPEN for
stovik on the four rows of signoff/pending and for stovik_core on its area, SIGNOFF PASS for the
other four configurations, and every planted fault caught.

Figures from the whole `.ci/run` on clean clones of def2504 and da9309a with an empty HOME, one after
the other on this host the same day (`/usr/bin/time` around it), and the bench times summed from the files of each
run folder.
