# Bias generator

bias_gen copies the 40 nA reference, drawn out of IREF, into the array's 8 bias diode units (VG), the
cascode-gate diode MD (VC) and the swing_bias input (IBIAS). Its PMOS mirror gates share one bus, which
bias_helper drives. The reference enters through a common gate, and the loop that sets the bus
integrates on an inner node IN inside the bias, so the user's pin carries no part of the loop.

## Circuit

The input:

- The reference draws its 40 nA through MCG, an nfet_01v8_lvt common gate (W=8 L=0.5, deep
  subthreshold) whose gate VCG is a diode voltage referred to VSS. The pin sits near VCG less one
  VGS, 0.22 to 0.28 V over the corners, and does not move when VDD moves.
- VCG is the diode MBD fed by two lvt PMOS devices on the bus (about 0.15 uA). It exists as soon as the
  mirror conducts, draws nothing from the pin, and needs no accuracy. The lvt feed has a low gm/I, so
  VCG follows the bus by about a tenth of its move (see Loop stability).
- MCG's drain is IN. MI, a stack of three W=1 L=20 pfet_01v8 units on the bus under the lvt cascode
  MIC, sources its current into IN, and IN integrates the difference from the reference.
- MCI, a pfet_01v8_lvt W=20 L=20 gate capacitor with its channel on VDD, holds IN. It is inverted at
  every corner and sets the loop's unity gain near 15 to 19 kHz.

The helper:

- bias_helper's MF, an nfet_01v8_lvt follower (W=40 L=0.5) with its body on its source, drives the
  bus from IN. In the drawn block it sits in an isolated p-well in deep n-well. With no body effect
  its gain is near 1, so IN moves with a supply step by the step itself.
- Its sink MSK mirrors the diode MHD, fed by two lvt PMOS devices on the bus. The sink follows neither
  VDD nor RANGE, 0.32 to 0.40 uA over the corners.
- The start path from VDD is a chain of six W=0.42 L=20 pfet_01v8 devices with their gates on VSS
  into NB. With no current anywhere HB is low, NB rises, and MSTB and MPRE pull the bus and IN to
  VSS. The legs then conduct, MDET holds NB within 5 mV of VSS, and MPRE leaks under 1 pA into IN at
  fast.

The legs:

- Every mirror leg is a stack of three W=1 L=20 pfet_01v8 units on the bus, each under an lvt cascode
  whose gate VCP sits one unit VSG below VDD.
- The 24 high-range VG units and 4 high-range VC units are steered to VSS at RANGE = 0 by an NMOS
  switch pair, never opened. Their channel charge stays put when RANGE changes.
- MD, a W=1.8 L=20 diode fed by 4 units (8 at RANGE = 1), sets VCR. MR, a replica on VCR sunk by a
  quarter copy of MD, gives VFP, the gate of the VC driver.
- The VC driver is a flipped voltage follower. MF, a PMOS lvt follower (W=5 L=0.5) from VC into the
  node FY, has its current held by MFA, two W=2.5 L=20 copies of MD on VCR (0.39 uA at RANGE = 0,
  0.78 uA at RANGE = 1, where MF2 joins MF through MFW so the density stays put). MPF and MPL source
  22 unit currents into VC from the IBIAS diode (0.88 uA at RANGE = 0, 3.5 uA at RANGE = 1), and the
  shunt MFN (nfet_01v8_lvt W=2 L=0.5) from VC to VSS, gated by FY, takes what MF does not.
- A move of VC changes MF's current, which FY cannot pass to MFA, so FY moves by gm(MF)/gds(MF) of it
  and MFN returns the charge. The loop's gain is about 350 (51 dB) at RANGE = 0. Its unity gain sits
  near 0.9 MHz at RANGE = 0 and 3 MHz at RANGE = 1, with C_VC the dominant pole; FY's pole, MF's
  output conductance over about 10 fF, lies above it and leaves 75 to 81 degrees of margin.
- MF runs at the current density of the earlier followers, so VC sits where it did, 80 to 100 mV
  above VCR at slow, which raises MID.
- MCC, an nfet_01v8_lvt of W=360 L=10 from VC to VSS, holds VC with charge: 29.4 pF on VC at slow
  with the array's 2.3 pF, under the 30 pF row. A full-scale edge steps the cell nodes through the
  switches' drain shift, and the 263 cascode overlaps carry that charge to VC. MCC divides it, and the
  driver gives it back. The old 0.64 uA follower took about 1.4 us, too slow for the vg_kick row at
  the high range (doc/failures/vg_kick_vc_charge.md).
- The driver takes 0.92 uA at RANGE = 0 (0.88 uA into VC and MR's 40 nA), within its 1 uA budget.
  At RANGE = 1 MPL stays on and the driver takes about 3.6 uA, where the kick is largest in LSB and
  the full scale is four times larger.
- MNS and the IBIAS cascodes take their gates from VCR, not VC, so the driver's current never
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
| IREF | bias_gen | reference pin, 40 nA out of the pin through MCG |
| IN | bias_gen, bias_helper | inner node: MI's output, MCG's drain, MCI, the follower's gate |
| BUS | bias_gen, bias_helper | PMOS mirror gate bus, driven by bias_helper |
| EN | bias_gen, bias_helper | high to run; low pulls BUS and PD to VDD and VG, VC and IREF to VSS |
| RANGE | bias_gen | 0 for a 40 nA LSB, VDD for 160 nA |
| VG | bias_gen | into the 8 bias diode units: 320 nA or 1.28 uA |
| VC | bias_gen | cascode gate of the array, driven by the follower |
| IBIAS | bias_gen | into swing_bias: 320 nA or 1.28 uA |
| VDD, VSS | both | |

## The reference

The reference must sink 40 nA from IREF at the pin's voltage below, with 50 GOhm or more of output
resistance, and may carry 0 to 3 pF. The pin's voltage is its compliance.

| corner | IREF pin voltage | IN above the pin |
|---|---|---|
| tt | 0.246 V | 0.647 V |
| slow | 0.221 V | 0.490 V |
| fast | 0.277 V | 0.799 V |

From the fullscale bench (both ranges give the same pin), commit 08ea0f5, extracted array. MCG needs
about 0.1 V between IN and the pin. At the crossings (ss with the passives low, ff at 1.62 V and
70 C, sf and fs at 1.62 V and 0 C, low range) the pin sat at 0.221 to 0.273 V and IN at least 0.396 V
above it (`signoff sim crossings/stovik_crossings.toml fullscale`, same commit).

## Supply rejection

After a VDD step dV the bus must move by dV so that every leg keeps its VSG. The follower's gain
from IN is 0.986 and its drain on VDD lifts the bus by another 0.010 dV (gm, gds and the sink's gds at
slow), so IN must move by 1.0032 dV. The charge that IN takes beyond what its capacitance to VDD
gives it must come through the loop, as a difference between MI and the reference that every leg
copies. Its sum over time is 255 LSB x Q / 40 nA.

| charge on IN for dV = 10 mV | capacitance | charge |
|---|---|---|
| to VSS: MCG's drain junction and overlap to VCG, MPRE, 10 fF of wire | about 14 fF | 0.14 fC |
| to VDD through MCI, beyond the step | 2.6 pF x 0.0032 | 0.08 fC |
| total | | 0.22 fC, or 1.4 LSB us |

The rejection bench measures 2.3 LSB us of error after the step at slow, low range (2.0 at fast), so
about a third of the charge is not itemized here. With the native follower and the loop on the pin,
the same sum was 64 LSB us for each picofarad of the reference's capacitance alone.

The remaining paths from VDD to full scale are small at low frequency: the pin and VCG are referred to
VSS, the sink and VCG's feed are set by the bus, and VCP follows VDD through its own diode. At 1 MHz
the largest part of the sine's 0.09 to 0.12 LSB comes through VC, which follows 61% of VDD at slow (a
1 mV probe in .ac), and the cascodes' source capacitance carries it into IOUT. It also makes the 10 mV
step's peak while the 1 us edge lasts, which is the peak at every corner and range but slow, high
range.

## Loop stability

The loop (IN, follower, bus, MI, IN) has its dominant pole at IN, MI's transconductance over MCI. The
bus pole, the follower's transconductance over the mirror gates, lies near 80 kHz, from the 13
degrees that it takes at the unity gain at slow with no reference capacitance. The
pin's own pole, MCG's transconductance over the reference's capacitance (about 95 kHz with 2 pF),
does not enter the loop's gain: MCG passes the reference's current whatever IN does.

The reference's capacitance enters through VCG. When the bus rises, VCG falls by about a tenth as
much, the pin follows it, and the reference's capacitance gives up charge that MCG no longer takes
from IN. That path works against MI's and makes a right-half-plane zero near gm(MI) / (2 pi x C x k),
with k near 0.1. A slow loop keeps it clear: at 3 pF the margin is still 68 degrees.

## Ringing in the step curves

The start-up and RANGE-change curves rang near their final values by 0.01 to 0.4 LSB. The ringing
alternates sign from one time point to the next, at half the rate of the deck's largest step
(500 kHz in startup at 1 us, 1 MHz in rangestep at 0.5 us), and it is the trapezoidal rule, not a
loop:

- halving startup's largest step moved it to 1 MHz;
- Gear integration removed it: in rangestep at slow, RANGE from 1 to 0, the point-to-point part from
  60 to 100 us fell from 0.38 to 0.0004 LSB, and the curve then decays smoothly from 0.13 LSB;
- no loop of the bias rings near those frequencies, the helper loop's unity gain being near 18 kHz
  with 68 degrees or more.

The start-up, RANGE-change, supply-step and rejection benches now use Gear integration. The figures
above come from copies of the startup and rangestep decks, one with Gear integration and one with the
largest step halved, run by `signoff sim` at slow on commit dc59a9e with schematic netlists.

## Layout

layout/bias_gen.tcl and layout/bias_helper.tcl draw the two cells in Magic into build/layout, each
with the kit's device generator and plain paint. `signoff run signoff/bias_gen.toml` judges them
alone: DRC, LVS, extraction and one row on their extraction.

![bias_gen](bias_gen_layout.png) ![bias_helper](bias_helper_layout.png)

The mirror array:

- Every PMOS mirror stack (MI, MLA, MLB, MVA, MVB, MVCP: 43 stacks of three W=1 L=20 devices) is one
  vertical diffusion strip with three gates, its two inner nodes uncontacted, drain contact at the
  foot and source on the VDD rail at the head. The gates join on a poly spine beside the strip.
- The strips form a one-dimensional common centroid of 45 strips, mirrored about the input stack MI
  at the centre, so every leg's centroid is the array's centre. A dummy strip at each end, with
  every terminal on VDD, completes the ring: each strip spans the array's full height, so its top
  and bottom neighbours are the same for every strip.
- N-tap columns split the strips into five groups of nine. The inner nodes lie 20 um from the strip
  ends, farther than LU.3's 15 um, so the taps run beside the strips.

The rest:

- Each other device is a kit device in a row, PMOS rows in an n-well with n-tap strips, NMOS rows on
  p-tap strips. Sources and drains rise on met2 to met3 tracks above their row, gates fall to tracks
  below it, and the tracks run to met4 risers, one for each net, at the right edge.
- The VC driver sits at the right ends of two rows, next to the risers: MR, MF2 and MF in p1, MRS,
  MFA0, MFA1, MFY, MFW and MFN in n2. The risers of FY, FH and VFP come first in the bundle, with a
  VSS riser between FH and VFP (doc/failures/vc_loop_wiring.md).
- Tracks in a channel run in a set order, not by name. VG comes first, beside VSS and VDD where the
  channel holds them. VFP, VCR, VC, FH and FY come last in that order, so FY and FH never run beside
  VFP: a coupling from MF's drain to its gate acts on FY several times over through MF's gain.
- The cascodes and the range switches sit in the two rows under the array, the legs' switches under
  the cascodes that they steer. MCI, the VCG feed MBP1 and MBP2, and MPL (two halves) sit beside the
  array. MCC is drawn as 18 fingers of W=20 L=10 in two rows under everything; LVS merges them into
  its W=360.
- bias_helper's follower MF sits in an isolated p-well: deep n-well under its row, an n-well ring
  over its edge tied to VDD, and its p-taps on BUS. The 20 um devices go two to a row.
- EN reaches no diffusion in either cell, so a kit diode sky130_fd_pr__diode_pw2nd_05v5
  (0.45 x 0.45 um) from EN to the substrate sits under MENN's gate pad in each, joined on met1
  (doc/failures/en_antenna.md). The schematic carries it as DEN.
- Met5 is free in both cells.

| cell | outline, cell's own um | size | area |
|---|---|---|---|
| bias_gen | (0, -109.2) to (135.225, 71.1) | 135.2 x 180.3 um | 24,381 um2 |
| bias_helper | (0.28, -69.74) to (61.67, 0.5) | 61.4 x 70.2 um | 4,312 um2 |

Every port is a met4 riser 0.4 um wide, labelled in a 0.4 x 0.4 um box at the outline, in the
schematic's order:

| port | cell | edge | label box, cell's own um |
|---|---|---|---|
| IREF | bias_gen | bottom | (121.405, -109.2) to (121.805, -108.8) |
| RANGE | bias_gen | bottom | (122.105, -109.2) to (122.505, -108.8) |
| VG | bias_gen | top | (123.505, 70.7) to (123.905, 71.1) |
| VC | bias_gen | top | (124.205, 70.7) to (124.605, 71.1) |
| IBIAS | bias_gen | top | (124.905, 70.7) to (125.305, 71.1) |
| BUS | bias_gen | top | (134.005, 70.7) to (134.405, 71.1) |
| IN | bias_gen | top | (134.705, 70.7) to (135.105, 71.1) |
| EN | bias_gen | bottom | (122.805, -109.2) to (123.205, -108.8) |
| VDD | bias_gen | bottom | (120.705, -109.2) to (121.105, -108.8) |
| VSS | bias_gen | bottom | (119.305, -109.2) to (119.705, -108.8) |
| IN | bias_helper | top | (0.4, 0.1) to (0.8, 0.5) |
| BUS | bias_helper | top | (1.1, 0.1) to (1.5, 0.5) |
| EN | bias_helper | bottom | (1.8, -69.74) to (2.2, -69.34) |
| VDD | bias_helper | bottom | (2.5, -69.74) to (2.9, -69.34) |
| VSS | bias_helper | bottom | (3.2, -69.74) to (3.6, -69.34) |

With bias_helper's left edge on bias_gen's right edge and the two top edges level, IN joins IN
0.64 um away and BUS joins BUS 2.04 um away, both over the top edge. The VDD and VSS risers of both
cells run their full height.

Results of `signoff run signoff/bias_gen.toml -j 2` on commit d22621b (SIGNOFF PASS), extracted
layouts (capacitance only), no mismatch:

| figure | limit | tt, RANGE 0 / 1 | slow, RANGE 0 / 1 | fast, RANGE 0 / 1 |
|---|---|---|---|---|
| current into the 8 diode units against 8 or 32 x 40 nA (ratio bench) | ±0.5% | +0.027 / +0.027% | +0.021 / +0.021% | +0.044 / +0.047% |
| wiring capacitance, bias_gen / bias_helper | | 2333 / 384 fF | | |

The planted fault tests/faults/bias_gen_cascode_gate.patch takes MCA's gate fingers to VDD. The row
catches it at every corner (-99.996% at RANGE 0, -23.6% at RANGE 1); LVS refuses it too.

The row's bench, benches/bias_ratio.sp, feeds the 8 diode units as unit_source schematics with
their drains on VG through a meter, holds IBIAS at 0.6 V and takes the reference of the system
benches. Its limit is a third of the full-scale budget's 1.5% systematic share; the rest is left to
the array and the pin.

The two cells take 28,693 um2 against the floorplan's 13,000 (doc/failures/bias_layout_area.md).

### Schematic change

Each PMOS mirror stack now has inner nodes of its own (LA1[7:0] and LA2[7:0] for the eight MLA
stacks, and so on), where the copies of a leg used to share them. The drawn strips leave the inner
nodes uncontacted, and LVS merges parallel devices but not stacks whose middles are joined only in
the schematic. The full-scale error at tt moves from +0.004 / -0.004% to +0.008 / -0.001%
(`signoff sim signoff/stovik.toml fullscale --corner tt --samples 0` on commit a0feaa4, schematic
bias blocks, extracted array).

## Results

Run E is `signoff sim signoff/stovik.toml BENCH --corner slow,tt,fast -j 2` for each bench below on
commit 08ea0f5 (the bias bench on a54ec9c, which adds its IN figures), with the extracted array and the
bias blocks as schematics. The RANGE, supply-step and rejection benches run at slow and fast only.

| figure | tt | slow | fast |
|---|---|---|---|
| loop phase margin (stability), reference 1 pF, both ranges | 76.1 deg | 73.8 deg | 76.6 deg |
| loop phase margin, no reference capacitance | 79.0 deg | 77.1 deg | 79.5 deg |
| loop phase margin, reference 3 pF | 70.8 deg | 68.2 deg | 71.5 deg |
| loop unity gain, reference 1 pF | 16.6 kHz | 18.5 kHz | 15.1 kHz |
| start-up to 0.5 LSB (startup), RANGE 0 / 1 | 109 / 57 us | 110 / 53 us | 114 / 60 us |
| RANGE change to 0.5 LSB of 40 nA (rangestep), worse direction | | 41.6 us | 48.8 us |
| 100 mV supply step to 0.5 LSB (supplystep), RANGE 0 / 1 | | 22.6 / 17.8 us | 24.0 / 19.3 us |
| 100 mV supply-step peak (supplystep), RANGE 0 / 1 | | 2.25 / 1.83 LSB | 1.73 / 1.48 LSB |
| 10 mV supply-step peak (rejection), RANGE 0 / 1 | | 0.227 / 0.186 LSB | 0.180 / 0.145 LSB |
| full scale for a 1 mV sine on VDD at 10 kHz (rejection), RANGE 0 / 1 | | 0.013 / 0.014 LSB | 0.011 / 0.012 LSB |
| the same at 100 kHz | | 0.010 / 0.006 LSB | 0.008 / 0.006 LSB |
| the same at 1 MHz | | 0.123 / 0.102 LSB | 0.095 / 0.086 LSB |
| full-scale error (fullscale), RANGE 0 / 1 | +0.004 / -0.004% | -0.005 / -0.013% | +0.020 / +0.014% |
| IREF pin current (fullscale) | 40.005 nA | 40.004 nA | 40.006 nA |
| IREF pin voltage (fullscale) | 0.246 V | 0.221 V | 0.277 V |
| IN (fullscale) | 0.893 V | 0.711 V | 1.075 V |
| VG capacitance, RANGE 0 (bias) | 54.7 pF | 55.5 pF | 53.7 pF |
| IN capacitance at 3 MHz, RANGE 0 (bias) | 2.92 pF | 2.70 pF | 3.00 pF |

At the crossings of the ranges (ss with the passives low, ff at 1.62 V and 70 C, sf and fs at 1.62 V
and 0 C, low range) the loop kept 67.7 to 81.5 degrees from 0 to 3 pF on the pin, start-up took 104
to 122 us, and the 10 mV step peaked at 0.19 to 0.25 LSB at the last three (`signoff sim
crossings/stovik_crossings.toml` with stability, startup and rejection, commit 8e537ef, extracted
array).

Each supply-step peak is in LSB of its own range. The 100 mV step peaked at 55 to 113 LSB with the
loop on the pin (doc/failures/supply_step_peak.md). The input, the helper and its start path take
about 0.5 uW more than the native follower and its sink did. The steered high-range legs cost 1.12 uA at RANGE = 0.

## VC held by charge

Run D is a set of `signoff sim signoff/stovik.toml BENCH --corner CORNER` runs of the circuits of
commit 7db337c (schematic blocks, extracted array), with the floorplan's wire loads in stovik_core
and in the swingbias bench. It is the first run with the flipped follower on VC.

A full-scale edge kicks VC by about 0.1 mV at slow, high range. The kick builds up for 50 to 80 ns
while IOUT settles, and the driver returns it with the loop's unity gain, 0.8 to 0.9 MHz at RANGE = 0
and 2.8 to 3.2 MHz at RANGE = 1. The output error 100 ns after the edge is judged against the
operating point of the new code, with IOUT held at 0.6 V and at 1.2 V (swingbias bench). The
settling and VG kick figures come from the settling bench, with the specification's load.

| figure (bench) | limit | slow, RANGE 0 / 1 | fast, RANGE 0 / 1 |
|---|---|---|---|
| VC driver phase margin (vcloop) | 60 deg | 81.0 / 75.4 deg | 79.4 / 74.8 deg |
| VC driver unity gain (vcloop) | | 0.92 / 3.22 MHz | 0.78 / 2.78 MHz |
| output error 100 ns after a full-scale edge, IOUT 0.6 V (swingbias) | 0.1 LSB | 0.004 / 0.009 LSB | 0.001 / 0.008 LSB |
| output error 100 ns after a full-scale edge, IOUT 1.2 V (swingbias) | 0.1 LSB | 0.018 / 0.025 LSB | 0.015 / 0.016 LSB |
| VSWH droop on a full-scale edge (swingbias) | 3 mV | 2.32 / 2.53 mV | 2.40 / 2.64 mV |
| full-scale settling to 0.5 LSB (settling) | 150 ns | 86.0 / 80.6 ns | 83.2 / 78.8 ns |
| VG off its operating point 100 ns after the edge (settling) | 0.05 LSB | 0.015 / 0.040 LSB | 0.013 / 0.030 LSB |
| held value against DC at 2.6 MS/s (update) | 1 LSB | 0.145 / 0.036 LSB | 0.108 / 0.032 LSB |
| RANGE change to 0.5 LSB of 40 nA (rangestep), worse direction | 100 us | 42.8 us | 50.2 us |
| start-up to 0.5 LSB (startup) | 500 us | 102 / 54 us | 104 / 61 us |
| 100 mV supply step to 0.5 LSB (supplystep) | 100 us | 22.8 / 17.9 us | 24.2 / 19.3 us |
| 10 mV supply-step peak (rejection) | 1 LSB | 0.135 / 0.187 LSB | 0.097 / 0.139 LSB |
| full scale for a 1 mV sine on VDD at 1 MHz (rejection) | | 0.018 / 0.017 LSB | 0.011 / 0.013 LSB |
| VC (vcloop) | | 0.771 / 0.801 V | 0.685 / 0.718 V |

At tt the margin is 80.5 / 74.8 degrees, VC sits at 0.732 / 0.762 V and VG's kick reads 0.016 /
0.031 LSB, and the model bench agrees with the transistors within 0.0088 LSB. VC sits within 3 mV of the
0.64 uA follower's level at slow, and 4 to 14 mV below it at
tt and fast. The driver's loop also holds VC against VDD, so the 1 MHz sine, which reached full
scale mostly through VC, now gives a seventh of its earlier 0.09 to 0.12 LSB. The VC capacitance
row reads 29.4 pF at slow, low range (bias bench, now read at 30 MHz, above the driver's loop).

The vcloop bench cuts the loop in a copy of bias_gen's netlist that benches/vc_loop.sh makes, with
the sources of MF and MF2 on a port of their own, and probes it by Tian's method with the array,
MCC and swing_bias in place. Its row, vc_driver_stability, runs at every corner and both ranges.

The earlier 0.64 uA follower left VG 0.0547 LSB off at slow, high range (doc/failures/vg_kick_vc_charge.md,
which also gives the kit's drain shift of the switches at L = 0.3, 0.5 and 0.8). The switches stay
at L = 0.3.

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

Run D (commit 7db337c) reads 26.2 uW on the power bench against the 28 uW row. The flipped follower
takes 0.26 uA more from the bias supply than the 0.64 uA follower at tt, low range, about 0.46 uW,
and 2.85 uA more at RANGE = 1, where no power row applies. These two figures come from an operating
point of bias_gen, bias_helper, swing_bias and the array at tt, with the bias supply read alone
(3.75 against 3.50 uA at RANGE = 0, 7.61 against 4.76 uA at RANGE = 1, circuits of commits 7db337c
and 812d78f). The rest of the rise from run V's 25.2 uW matches the common-gate input's 0.5 uW.
