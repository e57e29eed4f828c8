# Logic

stovik_logic takes the 8-bit code from the host on the rising edge of CLK and drives the 19 cell
drivers from flops, so every cell switches on the same edge. The four MSBs are decoded to a
thermometer code of 15 unary cells before the register, and the four LSBs go straight to the
binary cells. RST_N clears every cell at once and releases through a two-stage synchroniser.

## Ports

| port | direction | width | note |
|---|---|---|---|
| CLK | in | 1 | up to 2.6 MS/s; the routed block closes at 40.1 MHz |
| RST_N | in | 1 | low clears every cell at once |
| D | in | 8 | code, sampled on the rising edge of CLK |
| UNARY | out | 15 | u0 to u14, 16 units each; D[7:4] of them on, from u0 up |
| BINARY | out | 4 | binary cell b of 2^b units, equal to D[3:0] |

## Reset sequence

- RST_N low clears the synchroniser and, through it, all 19 cell flops at once, whatever CLK does.
- After RST_N rises, the first and second rising edges shift the synchroniser and leave the cells off.
- The third rising edge is the first that loads D, and every later edge loads D.
- The code is output one edge after it is presented (D set after edge n is on the cells after edge n + 1).

## Testbench

tests/logic/stovik_logic_tb.sv drives the model (rtl/stovik_model.sv, which holds stovik_logic) at
2.6 MHz and judges IOUT alone. The bench keeps its own account of the code in effect from the reset
rule above, never from the design, and expects the offset current plus the model's own cell
currents (`dut.cell_current`, `dut.offset_current`) of the cells that code turns on. The tolerance
is 0.1 LSB, where one LSB is the model's cell sum at code 255 over 255 at the present RANGE.

Every clock period is checked three times:

| check | time | catches |
|---|---|---|
| read time | 2 ns before the next edge | a wrong code, a code one edge early or late |
| before the edge | 0.1 ns before the edge | a change that lands ahead of its edge |
| after the edge | half a period after the edge, less 1 ns | a code loaded on the falling edge, or not at all |

The stimulus runs at each RANGE in turn (low, then high):

- release from reset, then single clock pulses with low phases of 2 to 7 periods;
- 24 directed codes around the unary carries (15 and 16, 127 and 128, 239 and 240) and full-scale steps;
- a full ramp from 0 to 255;
- each binary cell alone, and each unary count held for two periods;
- 400 random codes from a fixed seed with 9 resets mid-stream, 4 asserted 40 ns after an edge and
  released in the same period, and 5 asserted 200 ns after an edge, released 90 ns after the next
  one and followed by a single pulse;
- a RANGE change 1 ns after an edge, with a reset asserted 40 ns after that edge.

D changes 20 ns after each edge, as the host's register would. The parameter file
tests/cases/logic_params.txt sets the unary cells from -7% to +7% of 16 LSB in steps of 1%, in a
different order at each range, and the binary cells 0.5% to 2.5% off, so a decoder slip between any
two unary cells moves IOUT by 0.16 LSB or more. The bench prints `failures` and `checks`.

tests/logic/stovik_reset_tb.sv is the reset test. CLK, RST_N and D start unknown. RST_N then asserts,
CLK moves between unknown, 1 and 0, RST_N releases with D still unknown for two edges, and D is set
before the third edge. After each step it counts the unknown bits of UNARY and BINARY, and IOUT where
it is not a number, and prints `reset_unknowns`.

tests/logic/run.sh compiles both with Icarus and prints the figures of the `logic` bench.
tests/test_logic_bench.py runs it on copies with one slip each (a swap of u2 and u7, a release one
edge early, one edge late, loading on the falling edge, a cell register without its asynchronous
clear, the planted fault) and on a missing, short and garbled parameter file. Each must fail.

## Flow

flow/run.sh runs the stock OpenROAD flow of $FLOW_HOME on rtl/stovik_logic.sv with flow/config.mk
and flow/stovik_logic.sdc, in a work folder outside the repository (build/flow for `make flow`, the
bench's own folder for the `flow` bench). It then times the routed design with flow/sta.tcl at both
corners from our SDC and the flow's RCX parasitics, and copies the routed netlist to
stovik_logic.v and the routing picture to stovik_logic.png in that folder. It also runs the
platform's KLayout deck and Magic's full rules (flow/magic_drc.tcl) on the routed GDS.

| setting | value |
|---|---|
| platform | sky130hd |
| CORNERS | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of the kit |
| clock | CLK at 2.6 MHz, 0.25 ns uncertainty, 0.15 ns transition |
| derate | 0.95 early, 1.05 late, set again at every stage by flow/derate.tcl |
| D and RST_N | 20 ns max and 0 ns min input delay on CLK, driven by buf_2 |
| UNARY and BINARY | 20 ns max and 0 ns min output delay, 20 fF load |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.55 |
| OR_SEED, NUM_CORES | 7, 2 |
| DONT_USE_CELLS | clkdlybuf4s15_1 besides the platform's list |

RST_N carries input delays, so its release is timed as recovery and removal at the synchroniser,
and the synchroniser's release of the cell flops is timed the same way. The assert path is
asynchronous and needs no check. The input and output budgets are absolute, so the slow corner's
worst setup slack comes straight off the period. flow.fmax_mhz is that period's frequency rounded
down to 0.1 MHz, timed once more at that period, where setup and recovery must still close at both corners.

## Results

Figures from `signoff sim signoff/stovik.toml logic flow -j 2 --out build/sim_logicflow` on commit
388c9a6. The logic figures are from the model in Icarus. The flow figures are from the routed
design with its RCX parasitics. The whole `signoff run` on commits 48c0ce9 and 3753c93 gave the same figures.

| figure | value | row |
|---|---|---|
| logic.failures | 0 of 4464 checks | logic_bench, at most 0 |
| logic.reset_unknowns | 0 | logic_reset, at most 0 |
| flow.violations (routing DRC and antenna) | 0 | flow_violations, at most 0 |
| flow.magic_drc (Magic, full rules, top level) | 0 | flow_magic_drc, at most 0 |
| flow.slack_slow_ns (hold and removal) | 0.786 ns | flow_slack_slow, at least 0 |
| flow.slack_fast_ns (hold) | 0.112 ns | flow_slack_fast, at least 0 |
| setup slack, slow and fast | 359.71 ns and 362.85 ns | |
| recovery slack, slow and fast | 362.43 ns and 363.67 ns | |
| removal slack, slow and fast | 0.786 ns and 0.139 ns | |
| clock to output at slow | 1.96 ns, 0.05 ns spread over the 19 outputs | |
| flow.gds_drc (the platform's KLayout deck) | 0 | |
| flow.fmax_mhz | 40.1 MHz | |

The block holds 120 cells on 2411 um2 of die: 21 dfrtp_1 flops, 21 decoder gates and buffers,
28 clkdlybuf4s25_1 input and output buffers, 18 hold delay cells that the flow added on the D and
reset paths for the fast corner, 4 clock buffers, 27 taps and one conb_1 for the synchroniser's
constant input. The run above took 84 s of wall time and 102 s of CPU time, almost all of it the
flow; the `logic` bench alone takes about 6 s.

![Routed stovik_logic, from the flow's final routing picture](logic_layout.png)

## Open points

- Magic's count covers the block's top level and the cells' interactions, not each standard cell's
  own insides, which the kit's library is taken to have cleared.
- The STA reads one RCX extraction, made with the platform's typical rules, at both corners.
