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

`make montecarlo` (5000 samples, seed 1) on the tree committed as f5fe3b7, unit_array extracted and
the other blocks schematic. The unit bench gave a sigma of 1.308% over 200 samples.

| figure | value |
|---|---|
| samples | 5000 |
| unit current sigma over mean | 1.308% |
| DNL yield at 0.5 LSB | 100% (5000 of 5000) |
| INL yield at 0.5 LSB (stretch) | 100% (5000 of 5000) |
| INL yield at 0.75 LSB | 100% |
| worst DNL, median DNL | 0.320 LSB, 0.129 LSB |
| worst INL, median INL | 0.480 LSB, 0.176 LSB |
| DNL and INL at the 99.9th percentile | 0.292 LSB, 0.414 LSB |

No sample missed a limit. The worst INL of 0.480 LSB sits close to the 0.5 LSB stretch, as the
Brownian-bridge estimate of the budget expects at this sigma.

The transistors' linearity row in the whole run on commit 130fd1d gave a worst DNL of 0.268 LSB and
INL of 0.327 LSB over its 100 samples. On the model, 0.28% of samples exceed that DNL and 1.7% exceed
that INL, so one of 100 model samples would pass them with a chance of about 24% and 82%. The two
records agree.

![worst DNL and INL of each sample](montecarlo.png)

The target's first run ran the unit bench and stopped on a wrong folder name for the fit, now mended
in the Makefile. The second run reused the unit bench's folder and took 3 min 51 s of wall time and
5.7 CPU-minutes, of which the fit took about 1.2 and the 5000 model ramps the rest.
