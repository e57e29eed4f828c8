# stovik_model

rtl/stovik_model.sv is a timed real-number model of the DAC. It instantiates stovik_logic as
`logic_core`, so reset, the synchroniser and the edge count are the logic's own (the third rising
CLK edge after RST_N rises loads D). It turns UNARY and BINARY into the sink current IOUT, in
amperes, as the load of the specification sees it: the current drawn from the 0.9 V sensor through
5 kOhm with 2 pF at the pin.

## Ports

| port | direction | type | note |
|---|---|---|---|
| CLK, RST_N | input | logic | as stovik_logic |
| D[7:0] | input | logic | code, sampled on the rising edge |
| RANGE | input | logic | 0 low range, 1 high range; unknown reads as low |
| EN | input | logic | 1 runs the DAC, 0 turns the output off; unknown reads as low |
| IOUT | output | real | sink current in A, positive into the pin |

| parameter | default | note |
|---|---|---|
| PARAMS | "" | parameter file; `+stovik_params=FILE` takes its place when given |
| STEP_NS | 0.5 | IOUT moves at each switching event and every STEP_NS, and holds between |

A bench reads `dut.cell_current[0:18]` (unary cells u0 to u14, then binary cell b at 15 + b) and
`dut.offset_current`, both at the present RANGE.

## Equations

The steady current is the offset plus the cells that are on, at the present range R:

    target = offset(R) + sum over cells k that are on of I_k(R)

Both ranges are fitted, so RANGE selects a set of 19 currents and an offset, and scales nothing.

The register's outputs reach the cells `clock_to_output` after the clock edge. At that moment:

- the pin takes a charge Q = N_on x on_charge - N_off x off_charge from the switch gates, where N_on
  and N_off count the units (1, 2, 4, 8 or 16 a cell) turning on and off, so IOUT jumps by -Q / tau_out;
- each cell that turns on first gives `cell_node_fraction` of its current to recharge its own cell
  node, so that share (lag) reaches the pin only with the time constant `cell_node_tau`.

Between events:

    d(lag)/dt  = -lag / cell_node_tau
    d(IOUT)/dt = (target - lag - IOUT) / tau_out
    tau_out    = load_resistance x (load_capacitance + pin_capacitance)

The model integrates both exactly for a steady target, so the output step affects only when IOUT is
written, not its value.

EN low sets the target to zero at once, so IOUT falls through the load's pole, while the register
keeps running and holds its code. When EN rises the target stays at zero for `wake_time`, then
takes the code in effect; an EN that falls again within that time restarts the wait at its next
rise. The transistors' overshoot during the wake (hundreds to thousands of LSB at code 255) is not
modelled.

## Parameters

One `name value` line each, SI units. A missing file, a missing name or a line that is not one name
and one number stops the simulation with $fatal. The values below are the fit at tt, low range,
in the whole run on commit 9f97f4f.

| name | unit | meaning | tt, low range |
|---|---|---|---|
| unary_low_U, unary_high_U | A | unary cell U (0 to 14), 16 units | 640.049 nA, 2559.99 nA (cell 0) |
| binary_low_B, binary_high_B | A | binary cell B (0 to 3), 2^B units | 40.005 to 320.025 nA, 160.001 to 1279.99 nA |
| offset_low, offset_high | A | output at code 0 | 17.17 pA, 17.17 pA |
| clock_to_output | s | CLK edge to the cells' current step | 2.60 ns |
| load_resistance | ohm | sensor source resistance | 5 kOhm |
| load_capacitance | F | external load at the pin | 2 pF |
| pin_capacitance | F | IOUT's own capacitance | 350 fF |
| cell_node_fraction | | share of a turning-on cell's current that first recharges its node | 0.154 |
| cell_node_tau | s | time constant of that share | 10.04 ns |
| on_charge | C | gate charge pushed into the pin by each unit turning on | 0.095 fC |
| off_charge | C | gate charge pulled out of the pin by each unit turning off | 0.144 fC |
| wake_time | s | EN rising edge to full scale within 0.5 LSB, code 255, low range | 76.7 us |

The offset is the same at both ranges to 1e-6: at code 0 the pin's junctions leak more than the off
switches. The file holds one set of timing terms, fitted on a step at the low range. A cell node
recharges faster at the high range (3.7 ns against 9.8 ns in a fit of a high-range step at tt), so
at the high range the model settles its last fraction of an LSB a few ns late.

## Fitting

The bench `modelfit` (benches/modelfit.sh, a command bench) runs once at each corner. Its operating
points read both ranges, and its step runs at the low range, where the model is used, so its rows
name no range:

1. benches/modelfit_dc.sp: one deck with the whole stovik_core under the specification's load and,
   beside it on the same supply, the blocks of the linearity bench (bias_gen, bias_helper,
   unit_array, swing_bias and 19 steering pairs, each on into its own ammeter at 0.9 V). Four
   operating points give each cell's current and the code-0 output at both ranges, full scale, and
   VG's gain for the transient's start check.
2. benches/modelfit.sp: one transient of the core with its logic through d_cosim, started from the
   operating point of code 0 (benches/with_op.sh): reset, 255 loaded at 60 ns, 0 loaded at 460 ns,
   860 ns of record, at the low range.
3. `stovik.modelfit` normalises each edge by the operating points of codes 0 and 255 and fits the
   delay, the output pole and the cell-node time constant on a grid (coarse, then three times
   finer), solving the lag share and the two gate charges exactly by least squares at each point. It
   writes stovik_model.params.
4. The model runs the function bench's ramp in Icarus at both ranges (benches/stovik_model_ramp_tb.sv,
   the same stimulus and read times), and `stovik.modelramp` prints the worse DNL and INL of the two
   ramps against their end-point lines and each range's full-scale error against 255 nominal LSB, as
   the fullscale bench judges the transistors.
5. Between steps 2 and 3, the wake bench's deck (benches/wake.sp) runs at the low range in a folder of its
   own, and `stovik.settling` gives the time from EN's rising edge until full scale stays within
   0.5 LSB. It goes into the file as wake_time.

The agreement bench `model` (benches/model.sh) repeats the fit in its own folder at the low range,
runs the transistors over the same ramp (benches/function.sp through benches/with_op.sh), writes
ramp.txt (code, transistors' current, model's current at each read time) and prints the worst
|model - transistors| in LSB of the transistors' own end-point line.

## Results

On the drawn blocks, every one simulated as its extraction, Run F (`signoff sim
signoff/stovik.toml wake modelfit model -j 8` on commit 5f19d3a, doc/datasheet.md) gives:

| corner | DNL, worse range (LSB) | INL, worse range (LSB) | full scale, low and high | clock to output | pin capacitance | cell node tau, share | fit residual (LSB rms) | wake time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00013 | 0.00012 | +0.017%, +0.008% | 3.10 ns | 184 fF | 10.68 ns, 0.150 | 2.09 | 76.9 us |
| slow | 0.00005 | 0.00005 | +0.006%, -0.003% | 4.10 ns | 210 fF | 10.63 ns, 0.227 | 2.66 | 77.4 us |
| fast | 0.00021 | 0.00020 | +0.043%, +0.034% | 2.60 ns | 179 fF | 12.26 ns, 0.077 | 1.70 | 81.9 us |

The model bench in that run gives model.error_lsb of 0.0145 LSB, worst at code 252, against the
0.25 LSB limit. The tables below come from earlier runs on schematic blocks.

The whole `signoff run signoff/stovik.toml` on commit 9f97f4f (`.ci/run` on a clean clone,
unit_array extracted from the Magic layout, the other blocks schematic netlists with junction areas
and the floorplan's wire loads) runs modelfit once a corner. Each run fits the cell currents at both
ranges and the timing at the low range:

| corner | DNL, worse range (LSB) | INL, worse range (LSB) | full scale, low and high | clock to output | pin capacitance | cell node tau, share | fit residual (LSB rms) | wake time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00013 | 0.00012 | +0.008%, -0.000% | 2.60 ns | 350 fF | 10.04 ns, 0.154 | 1.25 | 76.7 us |
| slow | 0.00006 | 0.00005 | -0.003%, -0.011% | 3.25 ns | 362 fF | 10.28 ns, 0.179 | 1.52 | 78.1 us |
| fast | 0.00021 | 0.00019 | +0.033%, +0.026% | 2.30 ns | 346 fF | 10.78 ns, 0.110 | 1.12 | 81.9 us |

The table below, with the timing at both ranges, is from `signoff sim signoff/stovik.toml modelfit
--corner tt,slow,fast --at range=0,1 -j 2` on the tree of commit f5fe3b7, when each run took one
range, before the common-gate input, the VC driver and the enable pin. It is kept for the
high-range timing, which the whole run does not fit.

| corner, range | DNL (LSB) | INL (LSB) | full scale | clock to output | pin capacitance | cell node tau, share | fit residual (LSB rms) |
|---|---|---|---|---|---|---|---|
| tt, low | 0.00013 | 0.00012 | +0.014% | 2.41 ns | 352 fF | 9.83 ns, 0.184 | 1.06 |
| tt, high | 0.00003 | 0.00003 | +0.006% | 2.49 ns | 362 fF | 3.68 ns, 0.263 | 0.32 |
| slow, low | 0.00004 | 0.00004 | -0.007% | 2.94 ns | 362 fF | 10.06 ns, 0.211 | 1.36 |
| slow, high | 0.00006 | 0.00006 | -0.013% | 2.98 ns | 363 fF | 4.50 ns, 0.263 | 0.40 |
| fast, low | 0.00021 | 0.00020 | +0.035% | 2.10 ns | 357 fF | 10.35 ns, 0.127 | 0.94 |
| fast, high | 0.00010 | 0.00009 | +0.026% | 2.19 ns | 360 fF | 3.68 ns, 0.210 | 0.31 |

The rows modelfit_dnl (0.5 LSB), modelfit_inl (0.75 LSB), modelfit_fullscale_low and
modelfit_fullscale_high (±5%) are met at
every corner and range. Without mismatch the model's DNL and INL only show the systematic part of
the extracted array; `make montecarlo` adds the mismatch (doc/montecarlo.md). The residual is mostly
set by the first 5 ns after each edge, where the driver edges couple into the pin; 20 ns after an edge the
model is within 0.33 LSB of the transistors at low range and 0.65 LSB at high range, and the
0.5 LSB settling times agree within 2.2 ns:

| run folder | rising edge, transistors | rising edge, model | falling edge, transistors | falling edge, model |
|---|---|---|---|---|
| tt, low | 85.6 ns | 83.4 ns | 79.1 ns | 79.2 ns |
| tt, high | 78.2 ns | 78.0 ns | 77.1 ns | 77.5 ns |
| slow, low | 87.2 ns | 85.1 ns | 79.8 ns | 80.1 ns |

These settling times are read from the fit's own record against its last point (commit f5fe3b7), not
by the settling bench.

The model bench (low range) gave model.error_lsb of 0.0097 LSB, worst at code 240, against the
0.25 LSB limit, in the whole run on commit 9f97f4f (0.0049 LSB, also at code 240, on 3753c93,
before the common-gate input and the VC driver). The transistors' ramp in that run has a DNL of
0.0021 LSB. The model sits below the transistors by an amount that grows with the unary cells that
are on.

## Slow tail

The model has no term for the slow tail of a full-scale step. After the rising edge from code 0 to
255 the transistors reach 0.5 LSB within 86 ns, and then stay a hundredth of an LSB off their
operating point for microseconds while VG and VC recover from the edge's kick. The model reaches its
target within 100 ns and stays there, so the difference is the tail itself. After the falling edge
to code 0 every cell is in the dump and no tail shows.

| corner, range | 200 ns | 300 ns | 500 ns | 1 us | 1.5 us |
|---|---|---|---|---|---|
| tt, low | +0.015 | +0.015 | +0.014 | +0.013 | +0.012 |
| tt, high | -0.005 | -0.006 | -0.006 | -0.006 | -0.005 |
| slow, low | +0.018 | +0.017 | +0.016 | +0.014 | +0.013 |
| slow, high | -0.008 | -0.009 | -0.009 | -0.009 | -0.008 |
| fast, low | +0.014 | +0.014 | +0.013 | +0.012 | +0.011 |
| fast, high | -0.006 | -0.007 | -0.007 | -0.006 | -0.005 |

Output less its operating point at code 255, in LSB of the range, at each time after the clock edge.
The figures are read from the settling bench's iout.txt against its dc.txt in the whole run on
commit 9f97f4f (extracted array, schematic blocks). The tail decays with a time constant of a few
microseconds, so at 2.6 MS/s a code that follows a full-scale rise carries up to 0.018 LSB of it.
That is under a tenth of the model row's 0.25 LSB, and the model bench's ramp, whose steps are one
LSB, reads 0.0097 LSB, so we keep the model without a second term.

## Run time

| bench | run | CPU minutes |
|---|---|---|
| modelfit | one corner and range | 1.1 (op deck 0.45, transient 0.6, fit and Icarus 0.08) |
| modelfit | three, one a corner, as the whole run on 48c0ce9 ran them | 2.8 |
| model | tt, the whole run on 48c0ce9 | 6.8 (fit about 1.1, transistors' ramp the rest) |
| modelfit, model | the same in the whole run on 3753c93, on a host about half as fast | 5.2, 15.6 |
| fault vg_legs_short | three modelfit runs at the high range | about 3.4 |

Most of a modelfit run is the kit's load, about 20 s for each of its two ngspice processes.

## Planted fault

tests/faults/vg_legs_short.patch gives the high-range VG legs 16 units in place of 24, as MLB in
xschem/bias_gen.py and as strips in layout/bias_gen.tcl, where a third of the MLB strips become
dummies on VDD. At RANGE = 1 the diode units then take 24 unit currents of 32, and the fit at tt on
the extracted bias_gen gave a model full-scale error of -24.99% at the high range, which fails
modelfit_fullscale_high (`signoff sim signoff/stovik.toml modelfit --corner tt` on the patched
tree after its netlists, layout and logic were rebuilt).
