# A native diode in the follower pair had no headroom hot

## Symptom
At ff, 70 C the native diode of the follower pair sat only 14 mV above saturation.

## Cause
Its threshold less 2 kT/q left too little drain-source voltage.

## Fix
The follower pair is lvt, in its own well with the body on the source, and the switches are lvt with
L = 0.3 so that VSWH sits lower.

Figures from the swingbias bench, run by signoff sim on the schematic netlists.
