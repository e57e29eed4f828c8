# The wake ended at four times full scale

## Symptom
The first run of the wake bench (slow, low range, code 255) never settled: full scale rose to
131.9 uA at 66 us and stayed at 42.87 uA, against 10.20 uA at the EN-high operating point. VG sat
at 0.60 V and BUS at 0.04 V.

## Cause
With EN low the input mirror is off, so nothing carried the reference's 40 nA. The bench reference
drove the IREF pin to -1905 V through its 50 GOhm and 1 pF. After EN rose, the pin needed about 1.9 nC
before the helper loop could close, so the follower held BUS near VSS and every leg ran open.
A real reference would stop near VSS instead, with its own loop wound up, and give a slow, large wake
of its own.

## Fix
MRC, an nfet_01v8 of W=0.42 L=1 in bias_helper's power-down group, holds IREF at VSS while EN is low.
The reference's current then comes from VSS, and the wake starts from the pin of a power-up. The same
run gives 127 us at slow, low range, and 47 to 115 us elsewhere (wake bench, commit 2c20842,
schematic blocks, extracted array). The row standby_iref_pin holds the pin within 50 mV of VSS, and
the planted fault iref_clamp_missing removes MRC to show that the row catches it.
