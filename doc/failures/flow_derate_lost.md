# The flow dropped the 5% derate after synthesis

## Symptom
The first flow run closed with positive slack, but results/.../6_final.sdc held no
set_timing_derate line. Placement, clock tree, hold repair and routing had all worked
without the derate that flow/stovik_logic.sdc sets.

## Cause
Each stage of the stock flow writes its own SDC with write_sdc and the next stage reads that copy.
write_sdc leaves out set_timing_derate, so only synthesis and the floorplan's first read saw it.

## Fix
- flow/derate.tcl sets the derate again, and config.mk sources it through the flow's PRE hooks of
  every stage that times or repairs (floorplan, resize, post-place repair, CTS, global and
  detailed route, final report). Each stage's log now shows the file sourced.
- flow/sta.tcl times the routed design from flow/stovik_logic.sdc itself, never from the flow's copy.

On this small block the fix moved no figure. Timed with the derate by flow/sta.tcl, the routed
design of the run without the hooks and the one with them both gave 0.1354 ns of hold slack at
fast and 359.825 ns of setup slack at slow (`bash flow/run.sh`, RCX parasitics), because the
0.1 ns hold margin of the repair already covered the 5%.
