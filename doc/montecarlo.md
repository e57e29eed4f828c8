# Monte Carlo of the linearity on the model

The specification's linearity rows run 100 mismatch samples of the transistors in CI. `make
montecarlo` takes the record further on the model, outside CI, at the worst case for matching:
slow corner (ss, 1.62 V), 0 C, low range.

## Method

- The unit bench runs 200 fixed-seed samples at that corner (`signoff sim signoff/stovik.toml unit
  --corner slow --samples 200 --at temp=0 --at range=0 -j 2`), and the target reads the row
  `unit_sigma` from its spec/values.csv. `UNIT_RUN=FOLDER` takes the sigma from an earlier run instead.
  No sigma is typed in.
- The modelfit bench fits the model at the same corner and range, on the extracted array.
- `stovik.montecarlo` draws each of the 255 units of the low range about its cell's fitted unit
  current with that sigma, and sums each cell from its own units. Offsets, the high range and the
  timing terms stay as fitted.
- Each sample runs stovik_model in Icarus over the function bench's ramp (benches/function_stimulus.txt,
  2.6 MS/s, each code read 2 ns before the next edge). DNL and INL are taken against the end-point
  line, with the arithmetic of `stovik.linearity`.
- Draws come from numpy's default generator with seed 1, in sample order, so the result does not
  depend on the number of jobs.

## Result

`make montecarlo` (5000 samples, seed 1) on commit 3753c93, unit_array extracted and the other blocks
schematic. The unit bench gave a sigma of 1.380% over 200 samples.

| figure | value |
|---|---|
| samples | 5000 |
| unit current sigma over mean | 1.380% |
| DNL yield at 0.5 LSB | 100% (5000 of 5000) |
| INL yield at 0.5 LSB (stretch) | 99.98% (4999 of 5000) |
| INL yield at 0.75 LSB | 100% |
| worst DNL, median DNL | 0.338 LSB, 0.136 LSB |
| worst INL, median INL | 0.506 LSB, 0.186 LSB |
| DNL and INL at the 99.9th percentile | 0.308 LSB, 0.437 LSB |

No sample missed a limit of the specification. One sample, number 3848, missed the 0.5 LSB INL
stretch with 0.506 LSB, as the Brownian-bridge estimate of the budget expects at this sigma.

The earlier record, on commit f5fe3b7 with a unit sigma of 1.308%, gave 100% at all three limits and
a worst INL of 0.480 LSB. The VC follower's change added two devices to bias_gen, which moves the
fixed-seed draws of the unit bench, so its 200 samples read 1.380% where they read 1.308%. Both lie
within the spread of a sigma read from 200 samples (about 5%).

The transistors' linearity row in the whole run on commit 3753c93, 100 samples at the same corner,
gave a median DNL of 0.121 LSB and INL of 0.175 LSB against 0.136 and 0.186 on the model. Its worst
DNL, 0.215 LSB, is low for the model: the worst of 100 model samples has a median of 0.264 LSB and
falls under 0.231 LSB only one time in 20. Its worst INL, 0.361 LSB, sits near the model's median
worst of 100, 0.380 LSB. The model draws each unit with the unit bench's sigma, which holds the mean
of the eight diode units as well and reads about 6% above the unit's own, so the model's DNL is
expected to run slightly high.

![worst DNL and INL of each sample](montecarlo.png)

The target's first run ran the unit bench and stopped on a wrong folder name for the fit, now mended
in the Makefile. The second run reused the unit bench's folder and took 3 min 51 s of wall time and
5.7 CPU-minutes, of which the fit took about 1.2 and the 5000 model ramps the rest. The run on
3753c93 ran the unit bench as well, beside other benches on a slower host, and took 9 min of wall
time and 15.5 CPU-minutes.
