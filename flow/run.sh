#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

export STOVIK_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export STOVIK_RESULTS=$work/results/sky130hd/stovik_logic/base

# FLOW
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; echo "error: the flow failed, see $work/flow.log" >&2; exit 1; }
cp "$STOVIK_RESULTS/6_final.v" "$work/stovik_logic.v"
picture=$work/reports/sky130hd/stovik_logic/base/final_routing.webp.png
[ -f "$picture" ] && cp "$picture" "$work/stovik_logic.png"

figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$2" \
    || { echo "error: $2 gives no $1" >&2; return 1; }
}
show() { local value; value=$(figure "$1" "$2") || exit 1; echo "$1 = $value"; }

# ROUTING
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/stovik_logic/base/5_2_route.json")

# The platform's KLayout deck on the GDS, beside the row
gds_drc=$(cat "$work/reports/sky130hd/stovik_logic/base/6_drc_count.rpt")

# Magic with the kit's full rules, at the block's top level
STOVIK_GDS=$STOVIK_RESULTS/6_final.gds magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/magic_drc.tcl" \
  < /dev/null > "$work/magic_drc.log" 2>&1 || { tail -20 "$work/magic_drc.log" >&2; exit 1; }

# TIMING AT THE SPECIFIED CLOCK
openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -20 "$work/sta.log" >&2; exit 1; }
antenna=$(figure antenna_violations "$work/sta.log")
echo "violations = $((drc + antenna))"
echo "gds_drc = $gds_drc"
show magic_drc "$work/magic_drc.log"
for corner in slow fast; do
  setup=$(figure setup_${corner}_ns "$work/sta.log")
  hold=$(figure hold_${corner}_ns "$work/sta.log")
  awk -v c=$corner -v s=$setup -v h=$hold 'BEGIN { printf "slack_%s_ns = %.4f\n", c, (s < h ? s : h) }'
  for check in setup hold recovery removal; do
    show ${check}_${corner}_ns "$work/sta.log"
  done
done

# Clock to the cell drivers' inputs at the slow corner, and its spread over the 19 outputs
awk '/^OUTPUT ARRIVALS/ { on = 1 } /^END OUTPUT ARRIVALS/ { on = 0 }
     on && $2 == "(output)" { n++; if (n == 1 || $4 > high) high = $4; if (n == 1 || $4 < low) low = $4 }
     END { if (n != 19) exit 1; printf "clock_to_output_slow_ns = %.3f\noutput_skew_slow_ns = %.3f\n", high, high - low }' \
  "$work/sta.log" || { echo "error: sta.log lacks the 19 output arrivals" >&2; exit 1; }

# FMAX
# Every input and output budget is absolute, so the slow corner's worst setup slack comes
# straight off the period; rounded down to 0.1 MHz, then timed once more at that period.
period=$(figure period_ns "$work/sta.log")
setup_slow=$(figure setup_slow_ns "$work/sta.log")
fmax=$(awk -v p=$period -v s=$setup_slow 'BEGIN { printf "%.1f", int(10000 / (p - s)) / 10 }')
STOVIK_CLOCK_PERIOD=$(awk -v f=$fmax 'BEGIN { print 1000 / f }') \
  openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_fmax.log" 2>&1 \
  || { tail -20 "$work/sta_fmax.log" >&2; exit 1; }
for corner in slow fast; do
  for check in setup recovery; do
    slack=$(figure ${check}_${corner}_ns "$work/sta_fmax.log")
    awk -v v=$slack 'BEGIN { exit !(v >= 0) }' \
      || { echo "error: $check misses at $corner with the clock at $fmax MHz" >&2; exit 1; }
  done
done
echo "fmax_mhz = $fmax"
echo "flow time: $(( $(date +%s) - start )) s wall" >&2
