# VC held by charge left VG kicked 100 ns after a full-scale edge

## Symptom
With VC decoupled by MOS capacitance and fed by a 0.64 uA follower, the vg_kick row (0.05 LSB) was
missed at slow, high range: 0.0598 LSB against 0.0326 LSB for the 10.24 uA follower with no
decoupling, both with the floorplan's wire loads. The low range gives 0.014 LSB. Settling, the
output error rows at IOUT 0.6 and 1.2 V, start-up and power were met.

## Cause
- VC's kick is not a step. It builds up over 50 ns while IOUT settles through 5 kOhm, because the
  cell nodes follow IOUT through the switches' drain-induced shift, and it then decays with the
  follower's time constant, C/gm, about 1.4 us at 0.64 uA.
- At slow, high range, VC sits 113 uV low 100 ns after the rising edge and 55 uV high after the
  falling one. About 29 uV of each comes from the VSWH droop, which moves every cell node the
  same way on both edges, and about 84 uV from the IOUT step.
- VG follows VC by 0.09 through the units' gate-drain capacitance, 10.4 uV at 100 ns, which the row
  reads as 0.06 LSB of full scale.
- The old follower recovered VC within 13 ns on 2.3 pF, so VG got its charge back before 100 ns. No
  follower under about 10 uA answers in 100 ns on 25 pF or more, and the capacitance divides only
  the peak.

## Attempts
Settling bench at slow, high range (`signoff sim signoff/stovik.toml settling --corner slow`,
schematic blocks, extracted array):

| attempt | vg_kick | run |
|---|---|---|
| 26.7 pF on VC, follower at 0.64 uA at both ranges | 0.0598 LSB | commit ee59a80 |
| follower at 2.56 uA at high range (MPF four times wider) | VG 9.9 uV off at 100 ns against 10.4 uV, about 0.057 LSB | scratch copy of the tran deck |
| swing_bias's VSWH follower back at 8 times IBIAS | 0.0604 LSB | scratch copy of the tran deck |
| 28.9 pF on VC (MCC W=360), under the 30 pF row | 0.0581 LSB | commit e5bb430 |
| 28.9 pF, follower at 10.24 uA at high range (MPF 64 unit currents, MF W=128) | 0.0470 LSB | clone of commit df504c8 with the change |
| reference: the 10.24 uA follower, no decoupling | 0.0326 LSB | commit 8654812 |
| 28.9 pF, follower at 0.64 uA, on commit 812d78f | 0.0547 LSB | `signoff sim`, commit 812d78f |
| flipped follower with MFD, 0.96 uA at both ranges, loop unity gain 0.63 MHz | 0.0542 LSB | scratch run of the work leading to commit 7db337c |
| flipped follower, 0.88 uA at RANGE = 0 and 3.5 uA at RANGE = 1, unity gain 0.9 and 3.2 MHz | 0.0404 LSB | commit 7db337c |

The scratch decks kept the operating points of the product circuit, so their figure is read from VG
at 100 ns rather than from the row's measure.

## Switch drain shift
Longer switches were the planned fallback, on the assumption that L = 0.5 cuts the drain shift to a
third. An operating-point sweep of one nfet_01v8_lvt switch finger (W=0.42) with its gate near the
corner's VSWH (0.93 V at slow, 0.895 V at tt), a forced source current, drain at 0.6, 0.9 and 1.2 V,
gives the source shift per volt of drain:

| L | corner | 40 nA, 0.6 to 0.9 V | 160 nA, 0.6 to 0.9 V | 160 nA, 0.9 to 1.2 V |
|---|---|---|---|---|
| 0.3 | slow | 23.9 mV/V | 23.1 mV/V | 20.7 mV/V |
| 0.5 | slow | 21.2 mV/V | 19.9 mV/V | 17.9 mV/V |
| 0.8 | slow | 14.0 mV/V | 12.3 mV/V | 10.8 mV/V |
| 0.3 | tt | 21.3 mV/V | 20.2 mV/V | 16.7 mV/V |
| 0.5 | tt | 16.3 mV/V | 14.9 mV/V | 12.3 mV/V |
| 0.8 | tt | 14.7 mV/V | 13.0 mV/V | 11.1 mV/V |

At slow, where the row is missed, L = 0.5 removes only 14% of the shift, so the switches stay at
L = 0.3. L = 0.8 halves it, which would bring vg_kick near 0.04 LSB, but it multiplies the switches'
gate charge by 2.7 and VSWH's decoupling with it, about 30,000 um2 more than the floorplan holds.

## Fix
VC is now driven by a flipped voltage follower (doc/bias_gen.md, Circuit). MF's current is held by
MFA, so a move of VC lands on the high-impedance node FY, and the shunt MFN returns the charge with
the loop's gain. The output conductance grows by that gain only up to the loop's unity gain, and the
unity gain cannot go far above gm(MF) gm(MFN) / (C_VC C_FY), square-rooted, while FY's pole stays
above it.

- With a diode MFD on FY setting the loop's gain near 16, and 0.96 uA at both ranges, the unity
  gain was 0.63 MHz, and vg_kick moved only from 0.0547 to 0.0542 LSB. The kick builds up for 50 to 80 ns while IOUT settles, so a driver must answer within
  a few tens of nanoseconds to change VC at 100 ns.
- MFD, a diode on FY that set the loop's gain, cost FY 7 to 15 fF and was removed. FY's only load is
  now MF's output conductance.
- At RANGE = 1 the driver's current now follows the unit current (MPL stays on, MFA's current
  doubles, MF2 joins MF): 3.5 uA into VC, unity gain 3.2 MHz, 75 degrees of margin at slow. At
  RANGE = 0 it stays at 0.88 uA, where the row holds by a wide margin.

Settling bench, commit 7db337c, schematic blocks, extracted array:

| corner | RANGE 0 | RANGE 1 |
|---|---|---|
| tt | 0.0165 LSB | 0.0306 LSB |
| slow | 0.0146 LSB | 0.0404 LSB |
| fast | 0.0126 LSB | 0.0304 LSB |

## Status
Met. The row has left signoff/pending. The switches stay at L = 0.3.
