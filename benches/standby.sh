#!/usr/bin/env bash
# Usage: bash benches/standby.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# SPLIT SUPPLIES
# A copy of stovik_core with each block on a supply port of its own, so that the deck reads each
# block's share; the switch row's drivers and dump node take one port.
sed -E \
  -e 's/^\.subckt stovik_core (.*)$/.subckt stovik_core_split \1 VDDBIAS VDDHELPER VDDSWING VDDDRIVER/' \
  -e 's/ EN VDD VSS bias_gen$/ EN VDDBIAS VSS bias_gen/' \
  -e 's/ EN VDD VSS bias_helper$/ EN VDDHELPER VSS bias_helper/' \
  -e 's/ EN VDD VSS swing_bias$/ EN VDDSWING VSS swing_bias/' \
  -e 's/ EN VDD VSS switch_row$/ EN VDDDRIVER VSS switch_row/' \
  -e 's/^\.ends stovik_core$/.ends stovik_core_split/' \
  spice/stovik_core.spice > "$dir/core_split.spice"

# A block added to the core, or a changed port order, must fail here rather than hide its current in another share.
expect() {
  local found
  found=$(grep -c -E -- "$1" "$dir/core_split.spice" || true)
  [ "$found" = "$2" ] || { echo "error: $found lines of the split core match '$1', expected $2" >&2; exit 1; }
}
expect '^\.subckt stovik_core_split ' 1
expect '^\.ends stovik_core_split$' 1
expect ' VDDBIAS VSS bias_gen$' 1
expect ' VDDHELPER VSS bias_helper$' 1
expect ' VDDSWING VSS swing_bias$' 1
expect ' VDDDRIVER VSS switch_row$' 1
unsplit=$(grep -i -E '^x' "$dir/core_split.spice" | grep -w VDD || true)
[ -z "$unsplit" ] || { echo "error: instances still on VDD in the split core:" >&2; echo "$unsplit" >&2; exit 1; }

# DECK
{
  head -n 1 benches/standby.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $dir/core_split.spice"
  tail -n +2 benches/standby.sp
} > "$dir/standby.sp"
(cd "$dir" && ngspice -b standby.sp > standby.log 2>&1) || { echo "error: ngspice failed on $dir/standby.sp" >&2; exit 1; }
if grep -E -i '^(error|.*fatal)' "$dir/standby.log" >&2; then
  echo "error: ngspice reported an error in $dir/standby.log" >&2
  exit 1
fi
figures=$(grep -E '^[a-z_][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$' "$dir/standby.log" || true)
for name in standby_na iout_leak_lsb iref_pin_mv; do
  grep -q "^$name = " <<< "$figures" || { echo "error: no $name in $dir/standby.log" >&2; exit 1; }
done
echo "$figures"

# A failed op silently becomes a transient one, whose charging currents would pass for leakage
echo "op_fallback = $(grep -c 'Transient op started' "$dir/standby.log" || true)"
