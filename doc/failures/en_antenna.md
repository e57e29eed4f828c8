# EN gates on long runs with no diode

## Symptom
Magic's antenna check (`layout/antenna.sh`, read with `antennacheck debug`) marked EN in
swing_bias, bias_gen and bias_helper on commit 0406c79, and the assembled core with them.

| cell | plane | gates | ratio, limit 400 |
|---|---|---|---|
| swing_bias | metal2 | MENN, MENP, MPU | 527 |
| bias_gen | metal4 | MPDU, MENP, MENN | 461 |
| bias_helper | metal3 | MENN | 970 |
| stovik_core | metal3, metal4 | the bias cells' MENN | 970, 710 |

## Cause
EN reaches no diffusion inside any of these cells. It drives only small gates (the L 0.15 W 0.42
inverters, the L 0.5 W 0.42 pull-ups and pull-downs), and its tracks run far: 245 um of met2 across
swing_bias, met3 gate tracks and a met4 riser in the bias cells, and the core's EN run on top.

## Fix
- A kit diode sky130_fd_pr__diode_pw2nd_05v5 on EN (cathode) to the substrate, DEN, in each of the
  three cells, joined at li and met1 next to MENN's gate: 0.66 x 0.66 um in swing_bias, 0.45 x 0.45
  um in bias_gen and bias_helper. Each cell's schematic carries it, in um2 and um as Magic extracts
  it (the xschem symbol's default scale of 1e12 would simulate as tens of mA).
- DEN sits in reverse at VDD with EN high and at 0 V with EN low. `signoff sim signoff/stovik.toml
  standby --corner fast` with the diodes reads 3.62 nA against 10 nA.
- Magic takes any diode as a tie-down and does not size it. The kit's tech LEF allows a metal ratio
  of about 2,770 with 0.44 um2 of diode.

## A second fault, in the check
antenna.sh first printed Magic's whole feedback count, which also holds extraction's own notes:
"device missing 1 terminal" on every MOS capacitor with source and drain on one net (64 in
swing_bias, 6 on bias_gen's dummy strips) and "Could not determine device boundary" on every kit
diode. It now clears the feedback after extraction and counts the antenna check's marks alone.
Its tests (tests/test_antenna.py) still catch a 100 um met1 run on a bare gate and pass a 2 um one.
