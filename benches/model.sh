#!/usr/bin/env bash
# Usage: bash benches/model.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

mkdir -p "$dir/fit" "$dir/transistors"

# FIT, THEN THE MODEL'S RAMP
SIGNOFF_DIR=$dir/fit bash benches/modelfit.sh > "$dir/fit/figures.txt"

# LOW RANGE
# The locked row has no range, so the header sets none. The transistors' ramp takes the fit's
# low-range header, where an LSB is the smallest current; the fit refuses a header that sets a range.
header=$dir/fit/header_low.spice

# TRANSISTORS' RAMP
SIGNOFF_DIR=$dir/transistors SIGNOFF_HEADER=$header bash benches/with_op.sh function > "$dir/transistors/figures.txt"
python3 -m stovik.opcheck "$dir/transistors/tran.log" >> "$dir/transistors/figures.txt"
if ! grep -q '^op_fallback = 0$' "$dir/transistors/figures.txt"; then
  echo "error: the transistors' ramp started from ngspice's transient-op fallback" >&2
  exit 1
fi

python3 -m stovik.agreement "$dir/transistors/held.txt" "$dir/fit/model_ramp_0.txt" --out "$dir/ramp.txt"
