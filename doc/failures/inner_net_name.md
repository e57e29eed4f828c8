# The inner node's net shorted a driver input in two benches

## Symptom
With bias_gen's new port first wired to a net named in, the cellnode bench at slow gave a cell-node
step of 48 to 81 mV against 2 mV and VCD 0.83 V below VDD, and the driver bench printed a crossing
and a dip under 1 mV (`signoff sim` at slow, commit 53db803, extracted array).

## Cause
Both decks already name the weight-16 driver's input in, so the inner node and that input became one
net.

## Fix
The net is inner in every bench and in stovik_core. The stovik_core benches never held another net of
that name, so their figures stand.

After the fix the cellnode bench gives a step of 0.711 mV and VCD 0.213 V below VDD, and the driver
bench a crossing of 13.2 mV and a dip of 2.9 mV, as before the input changed (`signoff sim` at slow
and fast, commit 73277c7, extracted array).
