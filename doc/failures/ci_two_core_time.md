# A 2-core CI would not finish within 100 minutes

## Symptom
A CI runner with 2 cores on the slowest host seen must finish the whole `.ci/run` within its
120 minutes, and the plan aims at 100. The whole run on commit 9f97f4f took 292 CPU-minutes and
46.9 minutes on 8 cores. The run on commit 1980a33 took 304 CPU-minutes on the same host the same
day, against 307 on the slowest host seen, so this host is as slow as that one.

## Estimate
| part | CPU-minutes on 8 cores | minutes on 2 cores |
|---|---|---|
| build, flow, tests, unit_array, mostly one process at a time | about 7 | about 5 |
| rows of stovik, one ngspice run a core | 272 | 136 |
| planted faults, with their builds | about 13 | about 7 |
| whole run | 292 | about 148 |

A run's CPU time falls when fewer runs share the host: two tt ramps four at a time took 4.7
CPU-minutes a ramp against 6.3 to 7.2 eight at a time (ci_cpu_time.md). With every run a quarter
cheaper the estimate is about 115 minutes. Both are over the 100-minute aim, and the first is over
the 120-minute limit. The longest single run, the model bench's ramp at 10.6 CPU-minutes, does not
set the time.

## Attempts
1. The function ramps take reltol 1e-3, set by the 0.5 LSB that the function row resolves. The
   six ramps fell from 78.4 to 47.7 CPU-minutes side by side with commit 1980a33, and every held
   value moved 0.0005 LSB at most (benches/function.sp).
2. Mismatch samples of fullscale and cellnode take only the points that their sampled rows read,
   and the fault range_dump_gate aims at the full-scale row without mismatch. cellnode fell from
   22.8 to 11.1 CPU-minutes and the fault from 8.9 to 1.5.
3. The update and top decks at reltol 1e-3 saved about 15% of their transients, about 4
   CPU-minutes in all, and moved the update figure by 0.02 LSB. They stay at 1e-4.

The new benches of the enable pin, the VC driver and the supply rejection (standby, wake, vcloop,
rejection and the stability rows at 0 and 3 pF) cost 14.9 CPU-minutes, and the swingbias bench's
runs with IOUT at 1.2 V another 17.8. Together they take back what the cuts saved, so the whole run
is 4% cheaper than on 1980a33.

## Status
ci_two_core_time stays in signoff/pending. With every block extracted the whole run on commit
da9309a took 627 CPU-minutes on 8 cores, about 315 minutes on 2 cores at that rate and about 235 if
the runs are a quarter cheaper two at a time (ci_cpu_time.md). The rest is the floor of the rows: 400 linearity operating points,
six ramps, six transients each for settling, update and swingbias, and 132 mismatch samples. No row
loses a corner, range, sample or edge to reach it.

Figures from the whole `.ci/run` on commits 9f97f4f and 1980a33, one after the other on one host
with an earlier run of 47eb229 between them (`/usr/bin/time` around `.ci/run`), and the bench times
summed from the files of each run folder.
