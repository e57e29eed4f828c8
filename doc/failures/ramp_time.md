# The full ramp took far over its time budget

## Symptom
The first function run took 27 CPU-minutes for each 98.5 us ramp, against a target of 5.

## Cause
Three causes, measured on a 23-code ramp:
- Every unit, dummy and bias mirror unit was a device of its own, about 1470 devices in all.
- The matrix was factored with ngspice's default solver.
- Each code edge through a dac_bridge costs about 150 time points within 1.3 ns, with reltol 1e-5,
  where analog PWL edges cost half as many.

## Fix
- Dummies are left out of the netlist (LVS drops shorted devices), and the IBIAS mirror legs and
  the PMOS cascodes are drawn in fingers: about 1170 devices.
- KLU factors the matrix (`klu` in the configuration's spice options).
- The clock, reset and code reach the logic as digital events from a stimulus table, so they add no
  analog breakpoints.

These cut the time of the short ramp from 73 s to 44 s. A full ramp still takes about 13 CPU-minutes,
and the 5-minute target stays open in signoff/pending. The bridges stay, because the benches drive
the cells as a kit standard cell would.

Figures from the function bench, run by signoff sim on the schematic netlists.

## Later step
With the array extracted a ramp took 18.5 CPU-minutes at tt. The function deck now sets reltol to
1e-4 for itself, which still resolves 0.026 LSB in the held values: 9.8 CPU-minutes at tt, and 11.5
on average over the six ramps of the whole run on commit afa64ab (extracted array). The 5-minute
target stays open.

## Second later step
`rusage` on the ramp showed where the time goes: 7437 equations, about 17000 time points with 20 to
25% of them rejected, and three quarters of the CPU time in loading the devices. About 35 of the 53
points of a code period fall in the 5 ns after its clock edge, while the bridges' edges switch the
drivers. ngspice drops trtol from 7 to 1 in any circuit with XSPICE devices, which made every step
seven times as tight as the usual truncation error allows. The function, update and power decks now
set `xtrtol=7`:
- the held values of the ramp moved 0.0001 LSB at most, and stayed within 0.0052 LSB of the
  operating points of 30 codes (0, 1, 15, 16, 127, 128, 255 and others), as before;
- the transient took 5.2 CPU-minutes against 9.0 at tt, low range, so a ramp takes about 5.4 with
  its operating points.

A 100 ns maximum step saved under 5% of the points, and Gear integration took 25% more Newton iterations.

Figures from `signoff sim` of the function bench and of scratch copies of it that wrote the time
points and the operating points, tt, extracted array.

## Third step and analysis
Looser tolerances bought nothing. A scratch copy of the function deck with vntol 1e-6, abstol 1e-12
and a 10 ns print step took 280 to 335 CPU-seconds per ramp transient, as before.

The cost has a floor set by the circuit. A ramp is 256 code periods of about 53 time points, about
35 of them in the 5 ns after each clock edge, so about 17000 points at about 18 ms each for 7437
equations and about 1170 devices. Reaching 5 CPU-minutes would need a cheaper array, which the
function rows may not use since they must come from the transistors, or a faster simulator. The row
stays in signoff/pending with its best figure, 6.3 CPU-minutes per ramp with its operating-point deck
on average over the six ramps of the whole run on commit 48c0ce9.

The scratch figures are from `signoff sim` of copies of the function deck, tt, extracted array.

## Fourth step, rejected
Device bypass (`.option bypass=1`) skips the load of a device whose terminals have not moved, and
most of the array is still between code edges. The two tt ramps with their operating-point decks
took 370 CPU-seconds against 568, but the held values moved: DNL 0.148 LSB against 0.0030 at the
low range, 0.083 against 0.0023 at the high range. Bypass stays off.

Figures from `signoff sim` of the function bench and of a scratch copy with bypass, tt, both
ranges, extracted array, the two commands at once on 8 cores.

## Fifth step
The function deck takes reltol 1e-3 for the ramp alone, since its row resolves 0.5 LSB, 0.2% of full
scale: every held value moved 0.0005 LSB at most against 1e-4, and a tt transient took 379 against
745 CPU-seconds. In the whole run on commit 9f97f4f the six ramps took 47.7 CPU-minutes, 8.0 a ramp
with its operating-point deck, against 78.4 for the run on 1980a33 just before it on the same host.
That host is the slower one of ci_cpu_time.md, so the 5-minute target stays open.
