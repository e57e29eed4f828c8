# A transient ran on with its logic missing

## Symptom
A settling run in a scratch build without `make rtl` failed only because no edge settled. The
output sat at code 0 for the whole transient, and nothing in the bench said why.

## Cause
- The settling, update, power and function decks load the logic into d_cosim from
  build/rtl/stovik_logic_cosim.vvp.
- Where Icarus cannot open that file, it prints "Unable to open input file" and d_cosim only warns
  of mismatched port counts (10/0 and 19/0). The transient runs on with the logic's outputs low.
- with_op.sh voids a run on ngspice's errors, and none of these lines is one. A bench whose figure
  stays plausible with the codes held would have passed. The power bench read 49.0 uW at tt with
  every cell on the dump path, against 45.3 uW with the logic, both under the 50 uW limit
  (`signoff sim signoff/stovik.toml power --corner tt --at range=0`, schematic, scratch builds).

## Fix
`python3 -m stovik.opcheck`, which every transient bench runs on its log, now fails on either
line, and its tests hold a log excerpt with both.
