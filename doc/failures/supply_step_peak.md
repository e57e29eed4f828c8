# A supply step overdrives the mirror legs for the helper loop's time constant

## Symptom
A 100 mV supply step with 1 us edges moves full scale by 52 to 109 LSB at its peak, about 5 us after
the edge. Full scale is back within 0.5 LSB after 21 to 54 us (supplystep bench, signoff sim at slow
and fast, both ranges, schematic).

## Cause
The pin and the bus must move with VDD to keep the mirror's VSG. The bench reference's 1 pF holds the
pin to VSS, so the follower holds the bus back and every leg sees the step on its VSG until the loop
recharges the pin, with a 5 us time constant (unity gain near 34 kHz). VG integrates the leg error
before the loop has restored it.

## Trial
4 pF of PMOS gate from the pin to VDD (W=40 L=12) makes the pin follow 80% of the step. The peak fell
only to 44 LSB, and the slower loop (8.5 kHz) stretched the recovery to 99 us at slow, low range, so
the capacitor was taken out again.

## Status
Open. The settle rows are met. The peak is printed beside them and has no row.
On the extracted array the peak is 55 to 113 LSB and full scale is back within 0.5 LSB after 22 to
50 us (whole sign-off run of CI on commit 9c01975).
