# bias_gen and bias_helper take twice the floorplan's area

## Symptom
The drawn bias_gen covers 24,192 um2 and bias_helper 4,312 um2 (`signoff run
signoff/bias_gen.toml`, commit d22621b), 28,504 um2 against the floorplan's 13,000 for the two
with MCC and MCI. The floorplan's core total of 134,910 um2 becomes about 150,500, over the
0.15 mm2 budget by about 500 um2.

## Cause
The routing is a channel over and under each row of kit devices, one met3 track for each net that
the row's sources and drains, or its gates, touch, every track running to a met4 riser at the
cell's edge. The two rows of cascodes, switches and the VC driver carry 21 and 22 tracks, so their
channels are taller than their devices. The mirror array's per-strip gate spines and its six tap
columns widen it to 92 um, and MCC's 3,600 um2 of gate sits in two rows with their own taps and
channels. The devices' gate area is about 7,100 um2 in all.

## Fix
Not yet mended. The next layout places the small devices by hand in a few shared diffusions around
the array, joins the legs' cascodes and switches to their strips directly, and shares the channels
of adjacent rows. Until then the floorplan's table keeps its estimate; the assembled core will carry
the drawn outlines.
