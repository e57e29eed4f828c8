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
  VC from it at 10.24 uA at both ranges, mirrored from the IBIAS diode: MPF gives 64 unit currents,
  and MPL 192 more at the low range only, cut off by MFS at RANGE = 1. Its gate VFP comes from MR, a
  replica on VCR sunk by a quarter copy of MD, so VC tracks MD over corners and sits 80 to 100 mV
  above VCR at slow. VC carries no decoupling.
- A full-scale edge kicks VC by the same voltage at both ranges, and that moves a subthreshold unit
  by the same fraction, so the follower needs the same current at both. With 2.56 uA at the low
  range IOUT was still 0.31 LSB off 100 ns after the edge (doc/failures/vc_kick_full_scale.md).
- MNS and the IBIAS cascodes take their gates from VCR, not VC, so the follower's current never
  depends on VC and start-up has no state without current.
- IBIAS comes from two copies of the array unit on VG and VCR into a PMOS mirror of ratio 4. It follows
  RANGE with no switch and loads neither the pin nor the bus.
- EN low powers both cells down (doc/enable.md): BUS and PD go to VDD, so every PMOS leg sits at
  VSG = 0; VG, VC and the IREF pin go to VSS; the native follower's drain is cut; the sink's gates
  sit on EN, so it stops with EN low and starts the mirror again as soon as EN rises. The RANGE
  inverter's PMOS is hvt, since a pfet_01v8 that is off leaks 25 nA at ff, 70 C.

## Ports

| port | cell | note |
|---|---|---|
| IREF | bias_gen, bias_helper | reference pin, 40 nA out of the pin; follower gate |
| BUS | bias_gen, bias_helper | PMOS mirror gate bus, driven by bias_helper |
| EN | bias_gen, bias_helper | high to run; low pulls BUS and PD to VDD and VG, VC and IREF to VSS |
| RANGE | bias_gen | 0 for a 40 nA LSB, VDD for 160 nA |
| VG | bias_gen | into the 8 bias diode units: 320 nA or 1.28 uA |
| VC | bias_gen | cascode gate of the array, driven by the follower |
| IBIAS | bias_gen | into swing_bias: 320 nA or 1.28 uA |
| VDD, VSS | both | |

## Results

From the whole `signoff run signoff/stovik.toml` on commit 3753c93 (`.ci/run`, extracted array,
schematic bias blocks). The bias bench runs at slow alone there; its tt and fast columns come from
`signoff sim signoff/stovik.toml bias --corner tt,fast -j 2` on the same commit.

| figure | tt | slow | fast |
|---|---|---|---|
| loop phase margin (stability), both ranges | 74.8 deg | 70.5 deg | 76.8 deg |
| loop unity gain (stability) | 34 kHz | 34 kHz | 33 kHz |
| start-up to 0.5 LSB (startup), RANGE 0 / 1 | 114 / 53 us | 121 / 61 us | 110 / 51 us |
| RANGE change to 0.5 LSB of 40 nA (rangestep), worse direction | | 43 us | 49 us |
| 100 mV supply step to 0.5 LSB (supplystep), RANGE 0 / 1 | | 44 / 22 us | 50 / 27 us |
| supply-step peak (supplystep), RANGE 0 / 1 | | 66 / 113 LSB | 55 / 101 LSB |
| full-scale error (fullscale), RANGE 0 / 1 | +0.015 / +0.006% | -0.005 / -0.013% | +0.035 / +0.026% |
| IREF pin current (fullscale) | 40.012 nA | 40.008 nA | 40.017 nA |
| IREF pin voltage (fullscale) | 0.61 V | 0.38 V | 0.84 V |
| VG capacitance, RANGE 0 (bias) | 54.7 pF | 55.5 pF | 53.7 pF |
| VC capacitance at 3 MHz, RANGE 0 (bias) | 2.21 pF | 2.31 pF | 2.17 pF |
| bias_gen and bias_helper supply power, RANGE 0 (bias) | 22.2 uW | 19.6 uW | 24.8 uW |

The VC follower takes 10.24 uA at both ranges, 18.4 uW at 1.8 V. The steered high-range legs cost
1.12 uA at RANGE = 0. A supply step is taken inward only (1.62 to 1.72 V at slow, 1.98 to 1.88 V at
fast), and its peak is large (see the failure note on the supply-step peak).
