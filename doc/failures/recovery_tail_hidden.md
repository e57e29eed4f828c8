# The swingbias bench hid a slow recovery of VC

## Symptom
With VC held by charge, the swingbias bench read 0.0145 LSB of output error 100 ns after a
full-scale edge at slow, high range, IOUT at 0.6 V. Judged against the operating point of the new
code, the same transient gives 0.038 LSB.

## Cause
The bench took the settled value from the same transient, 490 ns after the point it judged. That
was sound while VC recovered within 13 ns. VC now recovers with a time constant near 1.4 us, so
the later value carries most of the same error and the difference hides it.

## Fix
The bench runs an operating point at code 255 after each transient and judges both edges against
the operating points of their new codes, at IOUT 0.6 V and at 1.2 V. The code of an operating point
comes from VIN's DC value. A first try put a zero-volt source in series with VIN for it, and the
solver then held 20 ps steps from the start of the transient: 9 ns of it in 100 s, against 300 ns in
under 60 s without the source (fast, high range, the bench's deck cut to 300 ns). Figures from
`signoff sim signoff/stovik.toml swingbias --corner slow`, commits e5bb430 and 2d08485 (the series
source) and 751c0a4.
