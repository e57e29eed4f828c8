# Icarus runs once in each ngspice process

## Symptom
A transient bench that ran `op` before `tran` stopped with "This VVP simulation has already run and
can not be reused", and d_cosim then saw no inputs or outputs.

## Cause
d_cosim loads the Icarus engine as a library, which simulates once per process.

## Fix
The transient benches run no separate operating point. A start away from the operating point shows
instead as drift of VG and VC before the first clock edge (rows `*_vg_drift`, `*_vc_drift`), and
`stovik.opcheck` reads the log for ngspice's transient-op fallback (rows `*_op`).

Figures from the settling bench, run by signoff sim on the schematic netlists.
