# The capacitance-only extraction hides VSWH's series resistance

## Symptom
The first drawing of swing_bias fed the MC gates from one end of their met1 gate bars, about 8 ohm
from the VSWH port by hand. Its extraction read a droop of 2.33 mV at slow, high range. The same
extraction with 8 ohm put in series with MC read 6.62 mV.

## Cause
- The extraction carries capacitance only, so no bench sees the resistance between the port and
  the decoupling. Magic's resistance extraction of the block (`parasitics = "rc"`) crashes.
- A full-scale edge draws its charge from VSWH within a few nanoseconds, so every ohm in series
  with MC adds to the peak of the droop: 0.29 mV per ohm at slow, 0.67 mV per ohm at fs, 1.62 V,
  0 C, high range, where the edges are fastest.

## Fix
The MC gate bars now take VSWH from the met4 sheet of the MIM capacitor through via stacks along
each bar, the VSWH port is met4 8 um wide, and the VSS stub 8 um wide. The sum by hand, written
beside the plate in layout/swing_bias.tcl, is 1.04 ohm on the VSWH side and 0.32 ohm on the VSS
side.

| corner, high range | no series resistance | 1.4 ohm in series with MC |
|---|---|---|
| slow | 2.32 mV | 2.73 mV |
| fs, 1.62 V, 0 C | 2.86 mV | 3.80 mV |

The output error 100 ns after the edge and VSWH 100 ns after it do not move (0.0096 and 0.011
LSB), so the resistance adds a short spike only. At the fs crossing the spike alone takes the
droop over 3 mV, and the core's VSWH rail adds its own resistance; this stands in signoff/pending
as vswh_droop_wiring.

Figures from the swing_bias bench on the extraction of commit 9fef9d1 (`signoff run
signoff/swing_bias.toml`), rerun by hand with the resistor added to the extracted netlist, and at
fs with the corner files of the crossings configuration.
