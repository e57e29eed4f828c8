# The model's output lagged a reader between its steps

## Symptom
The model's test of the output pole read 0.624 of the step one time constant after the switch,
against 1 - 1/e = 0.632.

## Cause
IOUT is a real variable that the model integrates exactly, but writes only at each switching event
and every STEP_NS (0.5 ns). The test read it 0.25 ns after a step, so it saw a value 0.25 ns old.

## Fix
STEP_NS is a parameter, and the comment on it says that IOUT holds between steps. The test reads
just after the model's own steps. The ramp benches read each code 380 ns after its switch, where
the output has long settled, so they run with a 50 ns step.

Figures from tests/test_model.py.
