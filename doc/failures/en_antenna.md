# EN's met2 track broke the antenna rule in swing_bias

## Symptom
Magic's antenna check (`bash layout/antenna.sh swing_bias`) on the layout of commit 0406c79 gave
82. Read with `antennacheck debug`, 18 of them were antenna errors on met2, all on the EN track,
with an effective ratio of 527 against the kit's 400. The other 64 were extraction notes, not
antennas (below).

## Cause
- EN reaches no diffusion inside the block. It drives only the gates of MENN and MENP (L 0.15,
  W 0.42) and MPU (L 0.5, W 0.42).
- Its met2 track in the channel runs the block's whole width, 245 um, so the track's sidewall
  against those three gates comes to 527.

## Fix
- DEN, an antenna diode of 0.66 x 0.66 um (sky130_fd_pr__diode_pw2nd_05v5, N+ in the substrate,
  anode on VSS), sits just above MENN's gate contact and joins its riser at li and met1. It
  protects EN from li upwards, about 85 um of met2 away from MENP and MPU.
- The diode is in the schematic with area 0.4356 and perim 2.64, in um2 and um as Magic extracts
  them. The xschem symbol's default of 1e12 is another scale and would simulate as tens of mA.
- DEN sits at VDD in reverse with EN high and at 0 V with EN low, so standby does not see it.
- Magic's check takes any diode as a tie-down and does not size it. The kit's tech LEF
  (ANTENNADIFFSIDEAREARATIO) allows a metal ratio of about 2,770 with 0.44 um2 of diode.

## Results
Counts of antenna.sh, split by reading Magic's feedback, on the drawn layouts.

| entries | 0406c79 | 00fb125 |
|---|---|---|
| antenna errors on EN, met2 | 18 | 0 |
| "device missing 1 terminal" on MC, MCF and MCV | 64 | 64 |
| "Could not determine device boundary" on DEN | 0 | 1 |
| antenna_violations printed | 82 | 65 |

`signoff run signoff/swing_bias.toml` on commit 00fb125: SIGNOFF PASS, DRC and LVS clean, the
fault caught. On the extraction at slow the least margin reads 209.1 and 108.8 mV and the VSWH
droop 1.87 and 2.00 mV (ranges 0 and 1). `signoff sim signoff/stovik.toml standby --corner fast`,
run on the same drawing of swing_bias before two comment edits, reads 3.62 nA from VDD with EN low
(limit 10), of which swing_bias's extraction takes 0.045 nA.

## Still open
- antenna.sh prints Magic's whole feedback count, so it counts extraction notes as antenna
  violations. Magic writes "device missing 1 terminal" for every MOS capacitor whose source and
  drain are one net, and "Could not determine device boundary" for every kit diode, the kit's own
  generator's included. swing_bias cannot print 0 while it has MC or DEN.
- The core's `make antenna` prints 129 on 00fb125 (128 on 0406c79). 58 are antenna errors at the
  MENN gates of bias_gen and bias_helper (met3 and met4, ratios up to 970), which DEN does not tie
  down in Magic's check, and 71 are extraction notes. swing_bias's EN gates were not among the
  errors before DEN either.
