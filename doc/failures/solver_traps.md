# Solver traps in the swing_bias bench

## Symptom
- The current of the ideal IOUT source rang by 800 nA with trapezoidal integration.
- A 0.1 ns step with no maximum stopped at t = 1 ps with "Timestep too small".
- Under KLU, the bench stopped with "Timestep too small" after the first edge at the slow corner.

## Cause
An ideal voltage source on a node of large MOS capacitance makes a stiff loop, which the trapezoidal
rule rings on and which KLU's pivoting handles worse than the default solver.

## Fix
The swingbias deck sets Gear integration, a 0.2 ns maximum step and the sparse solver for itself.
The system benches keep KLU and trapezoidal integration, and none of them showed this.

Figures from the swingbias bench, run by signoff sim on the schematic netlists.

## Later step
With Gear integration in place, KLU and a 1 ns maximum step ran the swingbias deck at every corner
without a stop. Against the sparse solver and a 0.2 ns step on the same circuit, the droop moved
0.0001 mV (fast, high range) and the recovery error 0.0023 LSB (slow, low range, 0.2685 against
0.2708). A run now takes about 1 CPU-minute against 3.2 to 4.7. Gear stays.

Figures from `signoff sim signoff/stovik.toml swingbias`, every corner.

## Timestep collapse on the last code edge
With the VC follower in bias_gen, the deck stopped with "Timestep too small" at 2788.46 ns at fast,
high range, on the code edge that follows the last averaging window, with every node quiet before
it. The transient now stops at 2788.5 ns, just after that window, so no row reads past it.

Figures from `signoff sim signoff/stovik.toml swingbias --corner slow,fast`, schematic.

## KLU stalls on the first time point
With the enable devices in the drivers and swing_bias, KLU could not solve the deck's first time
point at slow, low range ("Timestep too small; initial timepoint: trouble with node xbias.a1"), and
with the 1 ns step it cut the step for over 20 CPU-minutes without stopping. A 0.2 ns step or an
abstol of 1e-14 did not help; the sparse solver ran the first 300 ns in 53 s. The deck sets the
sparse solver again, as the driver deck does, and keeps Gear. A whole run of the deck at slow now
takes 210 s against 139 s with KLU before the change, and every row it holds is met at slow and
fast: the least margin 127 mV, the droop 2.46 mV at fast, high range, the recovery error 0.039 LSB.

Figures from the swingbias deck of `signoff sim signoff/stovik.toml swingbias --corner slow`, run by
hand to 300 ns, schematic.

## KLU again, on the extracted blocks
The deck ran on Sparse, and a run took 23 to 25 minutes eight at a time in the whole run on commit
def2504. With the switch row, swing_bias and bias_gen extracted, KLU solves the first time point at
every corner and range, and the swing_bias configuration's slow runs on the schematic row solve it
too. The deck factors with KLU again, and its transient stops at 1249.5 ns, before the four periods
of alternating codes whose supply-current of alternating codes whose supply-current averages no row read. Every row's value equals that whole
run's to its printed digits but off_ppm (within 2e-4 ppm) and the start (within 0.4 nV), and a run took
about 6 minutes with eight ngspice runs on the host.

Figures from `signoff sim signoff/stovik.toml swingbias -j 6` beside two scratch runs, and `signoff
sim signoff/swing_bias.toml swing_bias`, deck of commit 4893d0e, every block extracted.
