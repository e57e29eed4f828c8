# VCD dragged VSWH through the cascode replica

## Symptom
With the replica MCR sourced into VSWH, the update bench's held error at tt, low range rose from
0.084 to 0.152 LSB. VCD jumped by +36 mV on a rising full-scale edge and by -75 mV on a falling
one, and took about 0.5 us to recover.

## Cause
Every dump cascode's source swings by about 0.2 V when its cell changes state, and its gate
capacitance throws that charge onto VCD. MCR's current then changed by gm times the kick, and MF
had to absorb it, so VSWH and every cell node moved with VCD's slow recovery.

## Fix
MCR now sits on its own node NC, driven by MFC, a copy of MFR from the same gate NF, and sunk by
MBC. NC equals VSWH at DC, but a kick on VCD no longer reaches the rail. The held error at tt, low
range is 0.125 LSB. The rest of it against the first cut's 0.084 LSB follows the slow drift of VG
over the code sequence (R16), not the rail: VSWH matches the first cut's within 0.1 mV over the
whole run.

Figures from the update bench (`signoff sim signoff/stovik.toml update --corner tt -j 2`,
schematic), with VCD, VSWH and a cell node saved from the same deck.
