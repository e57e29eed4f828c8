Stovik model fit: one full-scale step up and one down through the logic
.include ../spice/stovik_core.spice
.include dac_top.spice

* STIMULUS
* Reset releases at 10 ns and the clock runs fast until its third edge loads 255 at 60 ns. The
* analog core sees only the register's outputs, so the short preamble changes nothing there.
astimulus [dclk drstn dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] stimulus
.model stimulus d_source input_file="$ROOT/benches/modelfit_stimulus.txt"
* Corners at every event, so that no analog step straddles one
VTICK tick 0 pwl(0 0 10n 0 20n 0 30n 0 40n 0 50n 0 60n 0 260n 0 460n 0)
RTICK tick 0 1meg

* OPERATING POINTS
* dc_ parameters come from the bench's operating-point deck (benches/with_op.sh).
VGZERO vgzero 0 {dc_vg_zero}
VCZERO vczero 0 {dc_vc_zero}

.control
set num_threads=1
save v(xcore.vg) v(xcore.vc) v(vgzero) v(vczero) i(vload)
tran 0.2n 860n 0 1n

* BIAS AT THE START
let vg_start_uv = 1e6*abs(v(xcore.vg)[0] - v(vgzero)[0])
let vc_start_uv = 1e6*abs(v(xcore.vc)[0] - v(vczero)[0])
print vg_start_uv
print vc_start_uv

let iout = -i(vload)
set wr_singlescale
set wr_vecnames
wrdata iout.txt iout
.endc
.end
