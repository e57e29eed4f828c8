# Re-apply at every stage, because the flow's write_sdc drops set_timing_derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
