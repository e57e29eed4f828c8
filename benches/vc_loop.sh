#!/usr/bin/env bash
# Usage: bash benches/vc_loop.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# PROBE COPY OF BIAS_GEN
# Tian's probe needs the loop cut at one wire. The copy moves the sources of MF and MF2 from VC to a
# port VCS and changes nothing else; a netlist without exactly those two devices fails.
awk '
  BEGIN { inside = 0; moved = 0; found = 0 }
  toupper($1) == ".SUBCKT" && $2 == "bias_gen" { inside = 1; found = 1; $2 = "bias_gen_vcprobe"; print $0 " VCS"; next }
  inside && toupper($1) == ".ENDS" { inside = 0 }
  inside && (toupper($1) == "XMF" || toupper($1) == "XMF2") {
    if (toupper($4) != "VC") { print "error: " $1 " has its source on " $4 ", not VC" > "/dev/stderr"; exit 1 }
    $4 = "VCS"; moved++
  }
  { print }
  END { if (!found || moved != 2) { print "error: bias_gen with MF and MF2 not found in the netlist" > "/dev/stderr"; exit 1 } }
' "$SIGNOFF_NETLIST" | sed -n '/^\.subckt bias_gen_vcprobe/,/^\.ends/p' > "$dir/bias_gen_vcprobe.spice"

# DECK
{
  head -n 1 benches/vcloop.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $dir/bias_gen_vcprobe.spice"
  tail -n +2 benches/vcloop.sp
} > "$dir/vcloop.sp"
(cd "$dir" && ngspice -b vcloop.sp > vcloop.log 2>&1) || { echo "error: ngspice failed on $dir/vcloop.sp" >&2; exit 1; }
if grep -E -i '^(error|.*fatal)' "$dir/vcloop.log" >&2; then
  echo "error: ngspice reported an error in $dir/vcloop.log" >&2
  exit 1
fi
grep -E '^[a-z_][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$' "$dir/vcloop.log"
