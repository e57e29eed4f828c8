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
On the extracted array the peak was 55 to 113 LSB and full scale was back within 0.5 LSB after 22 to
50 us (whole sign-off run of CI on commit 9c01975).

## Fix
The loop no longer integrates on the pin. The reference enters a common gate referred to VSS, the
loop integrates on an inner node IN whose capacitance is referred to VDD, and the follower has its
body on its source, so IN moves with the step by the step itself (doc/bias_gen.md, Supply
rejection). The same 100 mV step now peaks at 1.5 to 2.3 LSB and is back within 0.5 LSB after
18 to 24 us, and a 10 mV step peaks at 0.15 to 0.23 LSB (supplystep and rejection benches at slow and
fast, both ranges, commit 08ea0f5, extracted array).
