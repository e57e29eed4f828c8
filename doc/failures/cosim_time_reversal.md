# Icarus saw time run backwards at the fast corner

## Symptom
The function bench at ff, 70 C printed hundreds of "time reversal ... in Icarus Shim VPI" errors,
one near most clock edges.

## Cause
An analog step that straddled a stimulus event was backed up after d_cosim had already run Icarus
to the event, and Icarus cannot step back.

## Fix
Each transient bench includes a PWL source, typed out by stimulus.py, with a corner at every event
time, printed with the same digits as the stimulus table. No analog step straddles an event.

Figures from the function bench, run by signoff sim on the schematic netlists.
