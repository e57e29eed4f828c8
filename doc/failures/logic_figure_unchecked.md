# The logic bench printed an empty figure and passed

## Symptom
With the `failures` line taken out of a copy of the logic testbench, tests/logic/run.sh printed
`failures = ` and exited 0.

## Cause
The script read `failures` and `reset_unknowns` inside the arguments of `echo`. A failed command
substitution there does not stop a bash script under `set -e`, so the error went only to stderr.

## Fix
Every figure is assigned to a variable before anything is printed, as `checks` already was. Two
tests take the `failures` and `reset_unknowns` lines out of copies of the benches and expect the
script to fail.

Figures from tests/test_logic_bench.py.
