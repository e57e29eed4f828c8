#!/usr/bin/env bash
# Usage: bash benches/modelfit.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# LOW RANGE
# The operating points read the cells at both ranges, so the rows name no range and the header sets
# none. The step, and with it the timing terms, runs at the low range, where the model is used.
if grep -q -i '^\.param range' "$SIGNOFF_HEADER"; then
  echo "error: the header already sets range; the fit reads both ranges itself" >&2
  exit 1
fi
header=$dir/header_low.spice
{ cat "$SIGNOFF_HEADER"; echo ".param range=0"; } > "$header"

# BLOCK SIMULATIONS
# Cell currents at both ranges and the step, as operating points then one transient
SIGNOFF_HEADER=$header bash benches/with_op.sh modelfit
python3 -m stovik.opcheck "$dir/tran.log"

# WAKE
# The wake bench's deck at the low range gives the model its wake time. It writes its own iout.txt,
# so it runs in a folder of its own.
wake=$dir/wake
mkdir -p "$wake"
{
  head -n 1 benches/wake.sp
  echo ".include $header"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 benches/wake.sp | sed "s#^\.include \.\./#.include $PWD/#"
} > "$wake/wake.sp"
(cd "$wake" && ngspice -b wake.sp > wake.log 2>&1) || { echo "error: ngspice failed on $wake/wake.sp" >&2; exit 1; }
if grep -E -i '^(error|.*fatal)' "$wake/wake.log" >&2; then
  echo "error: ngspice reported an error in $wake/wake.log" >&2
  exit 1
fi
if ! python3 -m stovik.opcheck "$wake/wake.log" | grep -q '^op_fallback = 0$'; then
  echo "error: the wake transient started from ngspice's transient-op fallback" >&2
  exit 1
fi
wake_final=$(awk '$1 == "final_a" && $2 == "=" { print $3 }' "$wake/wake.log")
[ -n "$wake_final" ] || { echo "error: no final_a in $wake/wake.log" >&2; exit 1; }
python3 -m stovik.settling "$wake/iout.txt" --edges 10e-6 --lsb 40e-9 --finals "$wake_final" > "$wake/settle.txt"
wake_ns=$(awk '$1 == "settle_ns" && $2 == "=" { print $3 }' "$wake/settle.txt")
[ -n "$wake_ns" ] || { echo "error: no settle_ns in $wake/settle.txt" >&2; exit 1; }
echo "wake_us = $(awk -v ns="$wake_ns" 'BEGIN { print ns / 1e3 }')"

# FIT
python3 -m stovik.modelfit --cells "$dir/cells.txt" --offsets "$dir/offsets.txt" --finals "$dir/dc.txt" \
  --step "$dir/iout.txt" --edges 60e-9,460e-9 --load-resistance 5e3 --load-capacitance 2e-12 \
  --wake-time "$(awk -v ns="$wake_ns" 'BEGIN { print ns * 1e-9 }')" --out "$dir/stovik_model.params"

# MODEL RAMPS
# The function bench's stimulus at each range, read at the same times as the transistors. Each read
# comes 380 ns after the last switch, so a 50 ns output step loses nothing.
iverilog -g2012 -Pstovik_model_ramp_tb.MODEL_STEP_NS=50 -o "$dir/model_ramp.vvp" rtl/stovik_logic.sv rtl/stovik_model.sv benches/stovik_model_ramp_tb.sv
for range in 0 1; do
  vvp -n "$dir/model_ramp.vvp" +stovik_params="$dir/stovik_model.params" +stimulus=benches/function_stimulus.txt \
    +range=$range +out="$dir/model_ramp_$range.txt" > "$dir/model_ramp_$range.log"
done
python3 -m stovik.modelramp "$dir/model_ramp_0.txt" "$dir/model_ramp_1.txt" --lsb-low 40e-9 --lsb-high 160e-9
