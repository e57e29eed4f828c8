# The cell nodes still step at full scale and kick VC

## Symptom
After the bias repair, VG sat 0.36 LSB of full scale off its operating point 100 ns after a
full-scale edge (row vg_kick, 0.05 LSB), and the output current with IOUT held at 0.6 V was
0.31 LSB off 100 ns after the edge (row vswh_recovery, 0.1 LSB). Both were worst at slow, high
range.

## Cause
- With the specification's load, IOUT falls from 0.9 to 0.7 V at full scale. The L = 0.3 switches
  shift their source by 23 mV per volt of drain (DIBL), so every cell node steps by about 5 mV
  between its dump and output states there (8 mV with IOUT at 0.6 V). The dump cascode holds the
  step under 1 mV only with IOUT at 0.9 V.
- The 263 unit cascodes couple the cell nodes into VC through their overlap capacitance, about
  0.32 pF against VC's 2.3 pF, so VC moved by 0.8 mV on the edge.
- VC was a diode at 160 or 320 nA, 277 kOhm at slow, high range, and gave the charge back with a
  time constant of 0.6 us.
- MID follows VC, and the units' gate-drain capacitance (25 fF each, 6.5 pF in all) passes 7.5% of
  it to VG.

## Fix
- VC is driven by a PMOS source follower MF at 64 unit currents (2.56 uA at low range) from a
  mirror of the IBIAS diode. Its gate VFP comes from MR, a replica on MD's node VCR sunk by a
  quarter copy of MD, so VC tracks MD across corners and sits about 20 mV above it at low range.
- MNS and the IBIAS cascodes take their gates from VCR, so VC's bias current does not depend on
  VC and start-up has no dead state.
- MCV on VCD grew from 1 to 8 pF. At low range the dump cascode gate fell by 100 mV after a falling
  edge, and each dumping cell's node followed it through its switch.

## Attempts
Copies of the settling bench's decks at slow, with ideal current sources standing in for the
mirrors of each candidate (exploration decks, not kept):

| change | vg_kick, high range | vg_kick, low range |
|---|---|---|
| none (bias repair) | 0.36 | 0.11 |
| 8 and 16 times the current in MD's diode | 0.20, 0.13 | |
| MID raised by 60 mV | 0.22 | |
| follower at 2.56 uA | 0.093 | 0.054 |
| follower at 5.12 uA | 0.045 | |
| follower at 2.56 uA, 10 pF on VCD | 0.094 | 0.037 |

The product circuit (follower at 2.56 uA at low range and 10.24 uA at high, 8 pF on VCD) gives
vg_kick 0.021 to 0.037 LSB at the three corners, and settling of 77 to 87 ns (settling bench,
`signoff sim signoff/stovik.toml settling --corner slow,tt,fast`, schematic).

## Low range
vswh_recovery was then met at the high range (0.004 to 0.006 LSB) and missed at the low range, where
the follower ran at a quarter of its high-range current. The error at 100 ns is the charge that
recharges the units' MID nodes while VC recovers. Attempts, at slow, low range:

| attempt | vswh_recovery |
|---|---|
| VC diode fed by 4 legs (bias repair, whole run on commit afa64ab, extracted) | 0.31 LSB at slow, high range, the worst then |
| follower at 2.56 uA, units L = 12 (swingbias bench, schematic) | 0.33 LSB |
| follower at 2.56 uA, units L = 11, replica sink on VG (swingbias bench, schematic) | 0.27 LSB, 0.18 at fast |
| the same, replica sink on VCR (swingbias bench, schematic) | 0.31 LSB, 0.22 at fast |
| follower at 5.12 uA (exploration deck) | 0.17 LSB |
| follower at 10.24 uA at both ranges, extra leg switched by an NMOS on VC's side | 0.050 LSB |

The kick is the same in volts at both ranges, and a subthreshold unit moves by the same fraction of
its current for the same step of VC or MID, so the follower needs the same speed at both ranges.

## Fix at the low range
- MPL, 96 copies of MPD, adds 192 unit currents at low range, so MF runs at 10.24 uA at both ranges.
- MFS, a W=10 pfet_01v8 between VDD and MPL's source with its gate on RANGE, cuts MPL off at RANGE = 1.
  An NMOS switch on VC's side, the first try above, had 0.87 V of gate drive at slow with its source
  on VC, left MF at 5.3 uA and gave 0.050 LSB.
- MPL's gate stays on PD at both ranges, so PD carries the same load whatever RANGE is.

Scratch runs of the product circuit, schematic (`signoff sim` on a clone of commit 9c01975 with the
change):

| follower at low range | vswh_recovery, slow | power, tt |
|---|---|---|
| 2.56 uA (before) | 0.309 LSB | 32.4 uW |
| 7.68 uA | 0.075 LSB | 41.2 uW |
| 8.96 uA | 0.052 LSB | 43.3 uW |
| 10.24 uA (product) | 0.038 LSB | 45.3 uW |

We keep 10.24 uA, the high range's current, which leaves the power 4.7 uW under its limit.
At low range the product circuit gives 0.033 LSB at tt and 0.038 at fast, and the high range stays
at 0.005 LSB. The settling, supply-step, RANGE-change and start-up rows stay met at slow and fast
(settling 77.6 to 84.7 ns, vg_kick 0.032 LSB at worst).

The whole run on commit 3753c93 (`.ci/run`, extracted array, schematic bias blocks) gives
vswh_recovery 0.0325, 0.0375 and 0.0378 LSB at tt, slow and fast at the low range, 0.005 LSB or less
at the high range, power 45.3 uW, settling 84.7 ns and start-up 121 us at worst.
