#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(realpath -m "${1:-$root/build/logic}")
params=${STOVIK_LOGIC_PARAMS:-$root/tests/cases/logic_params.txt}
mkdir -p "$work"

for bench in stovik_logic_tb stovik_reset_tb; do
  iverilog -g2012 -Wall -o "$work/$bench.vvp" -s $bench \
    "$root/rtl/stovik_logic.sv" "$root/rtl/stovik_model.sv" "$root/tests/logic/$bench.sv"
  # The figures print last, so a bench stopped by $fatal leaves none and fails below
  vvp -n "$work/$bench.vvp" +stovik_params="$params" > "$work/$bench.log" 2>&1 \
    || { cat "$work/$bench.log" >&2; exit 1; }
  grep '^FAIL' "$work/$bench.log" >&2 || true
done

# FIGURES
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$2" \
    || { echo "error: $2 gives no $1" >&2; exit 1; }
}
# Assign before printing: a failed substitution inside echo's arguments would not stop the script
checks=$(figure checks "$work/stovik_logic_tb.log")
reset_checks=$(figure reset_checks "$work/stovik_reset_tb.log")
failures=$(figure failures "$work/stovik_logic_tb.log")
reset_unknowns=$(figure reset_unknowns "$work/stovik_reset_tb.log")
[ "$checks" -gt 0 ] && [ "$reset_checks" -gt 0 ] || { echo "error: a bench checked nothing" >&2; exit 1; }
echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $reset_unknowns"
