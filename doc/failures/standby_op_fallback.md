# The standby operating point fell back to a transient one

## Symptom
The standby bench read 9259 nA from VDD and 19.4 LSB into IOUT at fast, low range, where a run
before the IREF clamp was added had read 3.4 nA. No transistor carried more than 40 nA
of drain current, and the RANGE pin, which drives only gates, took 378 nA.

## Cause
Dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to its transient op.
Its end point is not a DC solution: the capacitors were still charging, and those currents read as
leakage. With EN low many nodes (the headers' virtual rails, the cut drains, every unit's inner node
with VG and VC at VSS) are held only by picoamperes.

## Fix
Both enable decks raise the op's iterations and step counts (itl1=1000, gminsteps=100,
srcsteps=100) and shunt every node to ground by 1 POhm, which carries about 3 pA in all. The op then
converges at tt and fast in both ranges, 1.48 to 1.51 nA at fast. benches/standby.sh prints
op_fallback, the count of fallbacks in its log, and the row standby_op holds it at zero; the wake
bench runs stovik.opcheck on its transient.
