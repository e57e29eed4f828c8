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
The targets stay open in signoff/pending with the figures of the last whole run, 292 CPU-minutes and
46.9 minutes on 9f97f4f, beside the best, 140 CPU-minutes and 23.6 minutes on 48c0ce9. The runs on
1980a33 and 9f97f4f were made one after the other on one host, and the slower host of the later rows
has stayed; doc/failures/ci_two_core_time.md gives what a 2-core runner would take. Cutting mismatch samples or corners would weaken the rows, so it is not done.

Figures from the two whole CI runs (`/usr/bin/time` around `.ci/run`, user and system) and from
`signoff sim` of the settling bench and a scratch copy of it at slow, extracted array. The unit
bench figures are from `signoff sim signoff/stovik.toml unit --corner slow -j 8` on clean builds of
58e5944 and 3753c93, one after the other on the same host.
