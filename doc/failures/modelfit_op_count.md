# The fit's operating points took two minutes

## Symptom
The first modelfit deck read each cell through the whole core, one cell on at a time, at both
ranges: 42 operating points of stovik_core. The deck alone took 1 min 49 s at tt, low range, against
a target of one CPU-minute for the whole bench.

## Cause
Every `op` after an `alter` starts again from gmin stepping, about 2 s each for the core, and the
kit's own load of about 20 s is paid once for each ngspice process of a command bench.

## Fix
The deck holds the linearity bench's blocks beside the core (bias_gen, bias_helper, unit_array,
swing_bias and 19 steering pairs, each pair on into its own ammeter at 0.9 V), sharing only the
supply. One operating point then gives the offset, VG, VC and all 19 cells at once, so the deck runs
four: code 0 at each range, full scale, and full scale with the reference 1% up. It takes 28 s, of
which most is the kit's load.

Figures from `signoff sim signoff/stovik.toml modelfit --corner tt --at range=0`, extracted array.
