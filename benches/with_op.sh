#!/usr/bin/env bash
# Usage: bash benches/with_op.sh BENCH, from the project's root inside a signoff command bench.
set -euo pipefail
bench=$1
root=$PWD
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# DECKS
# The title stays first. The kit, the cells and the corner come from signoff; relative includes
# are inlined from benches/, and $ROOT becomes the project's root, as signoff does for a plain deck.
inline() {
  local line
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include[[:space:]]+([^/][^[:space:]]*)$ ]]; then
      inline < "benches/${BASH_REMATCH[1]}"
    else
      printf '%s\n' "${line//\$ROOT/$root}"
    fi
  done
}

deck() {
  local source=$1 out=$2 extra=$3
  {
    head -n 1 "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    printf '%s' "$extra"
    tail -n +2 "$source" | inline
  } > "$out"
}

# Any ngspice error voids the run, as it does for a plain deck.
simulate() {
  local name=$1
  (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "error: ngspice failed on $dir/$name.sp" >&2; exit 1; }
  if grep -E -i '^(error|.*fatal)' "$dir/$name.log" >&2; then
    echo "error: ngspice reported an error in $dir/$name.log" >&2
    exit 1
  fi
}

figures() {
  grep -E '^[a-z_][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$' "$1" || true
}

# OPERATING POINTS, THEN THE TRANSIENT
deck "benches/${bench}_dc.sp" "$dir/op.sp" ""
simulate op
params=$(figures "$dir/op.log" | sed -E 's/^([a-z0-9_]+) = (.*)$/.param dc_\1=\2/')
for name in vg_zero vc_zero vg_last vg_gain; do
  grep -q "^\.param dc_$name=" <<< "$params" || { echo "error: no $name in $dir/op.log" >&2; exit 1; }
done
[ -s "$dir/dc.txt" ] || { echo "error: the operating points wrote no dc.txt" >&2; exit 1; }

deck "benches/$bench.sp" "$dir/tran.sp" "$params"$'\n'
simulate tran
figures "$dir/tran.log"
