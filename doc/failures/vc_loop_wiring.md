# VC driver loop and VG kick on the extracted bias_gen

## Symptom
With bias_gen simulated as its extraction (capacitance only), two rows that the schematic met were
missed at slow (`signoff sim signoff/stovik.toml BENCH --corner slow --samples 0`, commit b3c09a1):

| row | bench | limit | schematic, RANGE 0 / 1 | extraction, RANGE 0 / 1 |
|---|---|---|---|---|
| vc_driver_stability | vcloop | 60 deg | 80.6 / 74.9 deg | 57.2 / 51.5 deg |
| VC driver unity gain | vcloop | | 0.94 / 3.27 MHz | 0.66 / 2.11 MHz |
| vg_kick | settling | 0.05 LSB | 0.040 LSB at RANGE 1 | 0.022 / 0.054 LSB |

## Cause
- Every net of the driver ran on met3 channel tracks to its met4 riser at the far right of the
  riser bundle. FY had four tracks of 39 to 110 um (MFA0 and MFA1 sat at the left end of n2) and
  carried 66 fF of wiring, FH 32 fF and VFP 50 fF.
- Tracks in a channel were in alphabetical order, so FY ran beside FH and GB, and VG beside VFP,
  VCR and VSS. VG took 12 fF to VCR and 11 fF to VFP.
- The loss is set less by FY's capacitance to ground than by its capacitance to VFP. VFP is MF's
  gate, held only by MR's 1/gm, so a coupling from FY or FH (MF's and MF2's drains) to VFP acts on
  FY multiplied by about gm(MF) / gm(MR), MF's current density being about six times MR's.

Deleting capacitors from the extracted netlist of attempt 1 (plain ngspice on the vcloop deck,
slow, RANGE 1) sorts the loss:

| capacitors deleted | phase margin | unity gain |
|---|---|---|
| none (attempt 1) | 55.5 deg | 1.96 MHz |
| every one of FY (21.9 fF) | 59.8 deg | 2.17 MHz |
| every one of FH (16.8 fF) | 63.9 deg | 2.66 MHz |
| every one of FY and FH | 74.3 deg | 3.24 MHz |
| FH to VFP and FY to VFP only (8.5 fF) | 65.1 deg | 2.96 MHz |

## Attempts
All figures are from the extracted bias_gen, `signoff sim signoff/stovik.toml vcloop --corner slow`.

| attempt | change | FY / FH / VFP wiring | phase margin, RANGE 0 / 1 |
|---|---|---|---|
| before | | 66.1 / 32.4 / 50.1 fF | 57.2 / 51.5 deg |
| 1 | MR, MF2, MF at the right end of p1; MRS, MFA0, MFA1, MFY, MFW, MFN at the right end of n2; FY, FH and VFP risers first in the bundle; VG first in each channel beside the supplies, FH and FY last | 21.9 / 16.8 / 30.3 fF | 66.1 / 55.5 deg |
| 2 | as 1, with VFP kept two tracks from FH in every channel (VCR and VC between) and a VSS riser between the FH and VFP risers | 21.8 / 16.2 / 32.8 fF | 68.3 / 60.7 deg |

Attempt 1 took VG's coupling to VCR from 11.9 to 4.7 fF and to VFP from 10.5 to 0.9 fF.

Attempt 2 takes FH's coupling to VFP from 6.7 to 1.3 fF and FY's from 1.8 to 1.3 fF. The unity
gain at slow reads 0.79 / 2.47 MHz.

## Fix
Attempt 2 is kept: vc_driver_stability reads 68.3 / 60.7 deg at slow on the extraction, and
layout/antenna.sh reads 0 antenna errors on bias_gen. The block keeps its width and grows 1.4 um
down, to 24,381 um2. Still to run on this layout: vcloop at tt and fast, the settling bench for
vg_kick (0.022 / 0.054 LSB at slow before; VG's coupling to VCR fell from 11.9 to 4.7 fF and to VFP
from 10.5 to 0.9 fF) and `signoff run signoff/bias_gen.toml`.
