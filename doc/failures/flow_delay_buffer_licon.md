# Port buffers broke licon.8a under Magic's full rules

## Symptom
The routed logic was clean for the detailed router, the antenna check and the platform's KLayout
deck, but Magic with the kit's rc file and `drc style drc(full)` reported 56 licon.8a errors
(poly overlap of a poly contact under 0.08 um) at the block's top level.

## Cause
Every error sat on one of the 28 clkdlybuf4s15_1 cells that the flow's buffer_ports had placed
on the inputs and outputs, two on each. The platform's deck does not carry that rule.

## Fix
- flow/config.mk keeps clkdlybuf4s15_1 out (DONT_USE_CELLS), so the flow takes clkdlybuf4s25_1
  for the port buffers, and Magic then reports no error.
- flow/run.sh runs the same Magic check on every routed GDS and prints flow.magic_drc, held to 0 by
  a row of our own (flow_magic_drc).

The slack at fast went from 0.135 to 0.112 ns and fmax from 40.3 to 40.1 MHz
(`bash flow/run.sh`, routed design with its RCX parasitics).
