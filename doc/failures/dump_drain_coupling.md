# Output error after a full-scale edge on the drawn switch row

## Symptom
With the switch row's extraction in place of its schematics, the swingbias bench misses both
recovery rows at slow, range 0. The schematic row met them.

| row | limit | drawn row | schematic row |
|---|---|---|---|
| vswh_recovery (IOUT 0.6 V) | 0.1 LSB | 0.157 LSB | 0.009 LSB |
| vswh_recovery_1v2 (IOUT 1.2 V) | 0.1 LSB | 0.1225 LSB | 0.025 LSB |

Drawn-row figures from `signoff sim signoff/stovik.toml swingbias --corner slow --samples 0` on
commit b3c09a1, every leaf extracted. Range 1 reads 0.042 and 0.008 LSB on the same run.

## Cause
When a cell turns to the output, its dump switch MSWB turns off and the current through the dump
cascode MCD falls from the cell's current toward nothing. Nothing else draws from DD, so DD rises
as MCD's subthreshold current charges it, logarithmically and without end: dDD/dt is about nUt/t
(0.34 mV/ns at 100 ns), whatever MCD's width or DD's capacitance.

Any capacitance from DD to a node that the output sees turns that slope into an output error. The
extraction of a weight-16 slot gives DD 0.63 fF to VS and 0.32 fF to IOUT. About 15 fF over the
row at 0.34 mV/ns is 5 nA, an eighth of an LSB at the low range.

- DD's met1 run from each contact row of MSWB to MCD lies beside the VS contact rows, and the
  contact rows of DD and VS alternate along the strip.
- The same met1 runs and contact rows lie under the IOUT rail on met3, which covers the pair.

## Diagnosis runs
A reduced copy of the deck: first edge only, code 0 to 255 at 50 ns, IOUT at 0.6 V, slow, range 0,
the extracted netlists of the run above. The error is against the operating point at code 255.

| netlist | error at 100 ns | at 300 ns | at 590 ns |
|---|---|---|---|
| as extracted | 6.28 nA (0.157 LSB) | 1.49 nA | 0.62 nA |
| DD's capacitors to VS and IOUT removed | 0.47 nA (0.012 LSB) | -0.28 nA | -0.23 nA |
| an ideal 30 nA sink from every DD to VSS | 2.65 nA (0.066 LSB) | -0.31 nA | -0.29 nA |

The whole excess over the schematic is DD's coupling. VSWH's larger droop on the drawn row is not
a part of it.

## Attempts

1. A bleed gated by SW, so that MCD keeps a current when its switch is off. SW's high level is
   VSWH, and at VSWH = 0.929 V (slow) an nfet_01v8 of W=0.42 draws 1.26 uA at L=4 and 266 nA at
   L=20, and an lvt one 419 nA at L=20. The least of these puts 15 to 70 fF of gate on each SW,
   against SW's own 9.7 fF, all drawn from VSWH on each edge, where the droop already reads
   3.175 mV at slow, range 1, against 3 mV. Dropped before simulation. The row has no bias that
   would set a bleed of tens of nanoamperes from VSS.
2. DD on li from each MSWB contact row straight to MCD's body-tap strip, in place of an mcon and a
   met1 run over the pair, so that no met1 of DD lies beside the VS contact rows or under the IOUT
   rail. `signoff extract signoff/switch_row.toml switch_row` matches, and a weight-16 slot's DD
   now has 0.52 fF to VS and 0.14 fF to IOUT. The reduced deck, with this extraction in place of
   the row's, reads 4.56 nA (0.114 LSB) at 100 ns, 0.96 nA at 300 ns and 0.36 nA at 590 ns.
   Kept, since it helps, but the row is still missed. `signoff run signoff/switch_row.toml --only
   drc,lvs,pex` passes all three; the row's whole configuration is not yet run on it.

What is left of DD to VS sits in the contact rows themselves, where each DD row's li faces the
two VS rows' diffusion and li across a 0.3 um gate. The drawing cannot move that at the pair's
pitch, so the next attempt is on DD's swing.

## Open
- Hold DD when its switch is off. The ideal 30 nA sink shows that a bleed of that size meets the
  row, but it needs a bias the row does not have, or a gate that does not load VSWH.
- Narrow the IOUT rail off the pair (x 2.5 to 4.1 um) for the last 0.14 fF to IOUT.
- Run the row's whole configuration and the swingbias rows at slow, tt and fast on attempt 2.
