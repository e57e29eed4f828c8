#!/usr/bin/env bash
# Usage: bash benches/modelfit.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
range=${SIGNOFF_RANGE:?SIGNOFF_RANGE is not set}
lsb=$(awk -v r="$range" 'BEGIN { print 40e-9*(1 + 3*r) }')

# BLOCK SIMULATIONS
# Cell currents at both ranges and the step, as operating points then one transient
bash benches/with_op.sh modelfit
python3 -m stovik.opcheck "$dir/tran.log"

# FIT
python3 -m stovik.modelfit --cells "$dir/cells.txt" --offsets "$dir/offsets.txt" --finals "$dir/dc.txt" \
  --step "$dir/iout.txt" --edges 60e-9,460e-9 --load-resistance 5e3 --load-capacitance 2e-12 \
  --out "$dir/stovik_model.params"

# MODEL RAMP
# The function bench's stimulus, read at the same times as the transistors. Each read comes 380 ns
# after the last switch, so a 50 ns output step loses nothing.
iverilog -g2012 -Pstovik_model_ramp_tb.MODEL_STEP_NS=50 -o "$dir/model_ramp.vvp" rtl/stovik_logic.sv rtl/stovik_model.sv benches/stovik_model_ramp_tb.sv
vvp -n "$dir/model_ramp.vvp" +stovik_params="$dir/stovik_model.params" +stimulus=benches/function_stimulus.txt \
  +range="${range%.*}" +out="$dir/model_ramp.txt" > "$dir/model_ramp.log"
python3 -m stovik.modelramp "$dir/model_ramp.txt" --lsb "$lsb"
