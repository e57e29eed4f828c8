# Bias generator

bias_gen copies the 40 nA reference, drawn out of IREF, into the array's 8 bias diode units (VG), the
cascode-gate diode MD (VC) and the swing_bias input (IBIAS). Its PMOS mirror gates share one bus, which
bias_helper drives.

## Circuit

- The input device MI and every mirror leg are stacks of three W=1 L=20 pfet_01v8 units on the bus,
  each under an lvt cascode whose gate VCP sits one unit VSG below VDD.
- bias_helper holds the bus with a native nfet_03v3_nvt follower (W=2 L=0.9) whose gate is the IREF
  pin, pulled down by five W=0.5 L=20 devices in series with their gates on VDD. The pull-down
  conducts as soon as VDD rises, so the mirror starts from no current at all.
- The loop (pin, follower, bus, MI, pin) has its dominant pole at the pin: MI's transconductance over
  the reference's 1 pF. The bus pole, follower transconductance over about 20 pF of mirror gate,
  lies well above it.
- The 24 high-range VG units and 4 high-range VC units are steered to VSS at RANGE = 0 by an NMOS
  switch pair, never opened. Their channel charge stays put when RANGE changes.
- MD, a W=1.8 L=20 diode fed by 4 units (8 at RANGE = 1), sets VCR. A PMOS source follower MF drives
  VC from it at 16 unit currents (0.64 uA) at both ranges, mirrored from the IBIAS diode: MPF gives 4
  unit currents, and MPL 12 more at the low range only, cut off by MFS at RANGE = 1. Its gate VFP comes
  from MR, a replica on VCR sunk by a quarter copy of MD. MF runs at the current density that the
  earlier 10.24 uA follower had, so VC sits where it did, 80 to 100 mV above VCR at slow.
- MCC, an nfet_01v8_lvt of W=360 L=10 from VC to VSS, holds VC with charge: 28.9 pF on VC at slow
  with the array's 2.3 pF, close to the 30 pF row, because the VG kick row asks for all it can get. A full-scale edge steps the cell nodes through the switches' drain shift,
  and the 263 cascode overlaps carry that charge to VC. MCC divides it, and the follower only sets
  the DC level, with a time constant near 1.4 us.
- VC's kick is the same in volts at both ranges and is held by the same capacitance, so the
  follower keeps the same current at both. The kick still lasts microseconds, and VG follows it by
  0.09 through the units' gate-drain capacitance, which misses the vg_kick row at the high range
  (doc/failures/vg_kick_vc_charge.md).
- MNS and the IBIAS cascodes take their gates from VCR, not VC, so the follower's current never
  depends on VC and start-up has no state without current.
- IBIAS comes from two copies of the array unit on VG and VCR into a PMOS mirror of ratio 4. It follows
  RANGE with no switch and loads neither the pin nor the bus.

## Ports

| port | cell | note |
|---|---|---|
| IREF | bias_gen, bias_helper | reference pin, 40 nA out of the pin; follower gate |
| BUS | bias_gen, bias_helper | PMOS mirror gate bus, driven by bias_helper |
| RANGE | bias_gen | 0 for a 40 nA LSB, VDD for 160 nA |
| VG | bias_gen | into the 8 bias diode units: 320 nA or 1.28 uA |
| VC | bias_gen | cascode gate of the array, driven by the follower |
| IBIAS | bias_gen | into swing_bias: 320 nA or 1.28 uA |
| VDD, VSS | both | |

## Results

Two sets of runs, with the array extracted and the bias blocks as schematics. Run A is the whole
`signoff run signoff/stovik.toml` on commit 3753c93 (`.ci/run`), before VC was held by charge; its
bias bench ran at slow alone, and its tt and fast columns came from `signoff sim ... bias --corner
tt,fast` on the same commit. Run V is a set of `signoff sim signoff/stovik.toml BENCH --corner
CORNER` runs of the circuits of commit e5bb430, unchanged since, with the floorplan's
wire loads in stovik_core and in the swingbias bench.

| figure | run | tt | slow | fast |
|---|---|---|---|---|
| loop phase margin (stability), both ranges | A | 74.8 deg | 70.5 deg | 76.8 deg |
| loop unity gain (stability) | A | 34 kHz | 34 kHz | 33 kHz |
| full-scale error (fullscale), RANGE 0 / 1 | A | +0.015 / +0.006% | -0.005 / -0.013% | +0.035 / +0.026% |
| IREF pin current (fullscale) | A | 40.012 nA | 40.008 nA | 40.017 nA |
| IREF pin voltage (fullscale) | A | 0.61 V | 0.38 V | 0.84 V |
| start-up to 0.5 LSB (startup), RANGE 0 / 1 | V | | 112.3 / 60.9 us | 100.9 / 50.9 us |
| RANGE change to 0.5 LSB of 40 nA (rangestep), worse direction | V | | 41.7 us | 48.9 us |
| 100 mV supply step to 0.5 LSB (supplystep), RANGE 0 / 1 | V | | 43.9 / 24.7 us | 50.1 / 26.7 us |
| supply-step peak (supplystep), RANGE 0 / 1 | V | | 67.5 / 114.0 LSB | 55.9 / 103.0 LSB |
| VG capacitance, RANGE 0 (bias) | V | 54.7 pF | 55.5 pF | 53.7 pF |
| VC capacitance at 3 MHz, RANGE 0 (bias) | V | 28.7 pF | 28.9 pF | 28.5 pF |
| VC (bias) | V | 0.739 V | 0.774 V | 0.699 V |
| bias_gen and bias_helper supply power, RANGE 0 (bias) | V | 5.82 uW | 4.87 uW | 6.79 uW |

The steered high-range legs cost 1.12 uA at RANGE = 0. A supply step is taken inward only (1.62 to
1.72 V at slow, 1.98 to 1.88 V at fast), and its peak is large (see the failure note on the
supply-step peak).

## VC held by charge

A full-scale edge kicks VC by about 0.1 mV at slow, high range, and the follower gives it back with
a time constant near 1.4 us. The output error 100 ns after the edge is judged against the operating
point of the new code, with IOUT held at 0.6 V and at 1.2 V (swingbias bench). The settling and VG
kick figures come from the settling bench, with the specification's load.

| figure (bench) | limit | slow, RANGE 0 / 1 | fast, RANGE 0 / 1 |
|---|---|---|---|
| output error 100 ns after a full-scale edge, IOUT 0.6 V (swingbias) | 0.1 LSB | 0.014 / 0.038 LSB | 0.011 / 0.028 LSB |
| output error 100 ns after a full-scale edge, IOUT 1.2 V (swingbias) | 0.1 LSB | 0.030 / 0.0375 LSB | 0.018 / 0.023 LSB |
| VSWH droop on a full-scale edge (swingbias) | 3 mV | 2.32 / 2.53 mV | 2.40 / 2.64 mV |
| full-scale settling to 0.5 LSB (settling) | 150 ns | 86.1 / 81.2 ns | 83.2 / 79.2 ns |
| VG off its operating point 100 ns after the edge (settling) | 0.05 LSB | 0.014 / 0.058 LSB | 0.016 / 0.041 LSB |
| held value against DC at 2.6 MS/s (update) | 1 LSB | 0.142 / 0.029 LSB | 0.109 / 0.029 LSB |

The VG kick is missed at slow, high range, and stands in signoff/pending. Its cause, the attempts
and the kit's drain shift of the switches at L = 0.3, 0.5 and 0.8 are in
doc/failures/vg_kick_vc_charge.md. The switches stay at L = 0.3, because L = 0.5 removes only 14% of
the shift at slow.

## Power

Supply power at tt, low range, with full-scale codes alternating at 2.6 MS/s (run V, commit
e5bb430). The total is the power bench's; the shares come from the swingbias bench's split supplies
over the same code pattern, the bias bench and the dump path's 5.1 uA average.

| block | commit 8654812 | now | note |
|---|---|---|---|
| dump path | 9.2 uW | 9.2 uW | half of full scale, fixed |
| bias_gen and bias_helper | 22.2 uW | 5.8 uW | VC follower from 10.24 to 0.64 uA |
| swing_bias | 9.1 uW | 5.3 uW | VSWH follower at 4 times IBIAS, reference branches at half IBIAS |
| 19 drivers | 4.8 uW | 4.8 uW | unchanged |
| total (power bench) | 45.5 uW | 25.2 uW | row power_budget, 28 uW |

The first column comes from the same benches on commit 8654812, the circuit before this change with
the floorplan's wire loads. The shares add up to 25.1 uW against the power bench's 25.2 uW.
