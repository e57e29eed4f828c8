#!/usr/bin/env bash
# Usage: bash benches/vc_loop.sh, from the project's root inside a signoff command bench.
set -euo pipefail
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# PROBE COPY OF BIAS_GEN
# Tian's probe needs the loop cut at one wire. The copy moves the VC terminal of the follower MF and
# its twin MF2 (gate VFP, other terminal FY or FH) to a port VCS and changes nothing else. The drawn
# bias_gen gives each as two fingers with VC on either side; a netlist without them fails.
awk '
  BEGIN { inside = 0; found = 0; fy = 0; fh = 0 }
  toupper($1) == ".SUBCKT" && $2 == "bias_gen" { inside = 1; found = 1; $2 = "bias_gen_vcprobe"; print $0 " VCS"; next }
  inside && toupper($1) == ".ENDS" { inside = 0 }
  inside && toupper($1) ~ /^X/ && toupper($3) == "VFP" {
    d = toupper($2); s = toupper($4)
    other = ""
    if (d == "VC") { other = s } else if (s == "VC") { other = d }
    if (other == "FY" || other == "FH") {
      if (d == "VC") { $2 = "VCS" } else { $4 = "VCS" }
      if (other == "FY") { fy++ } else { fh++ }
    }
  }
  { print }
  END { if (!found || fy < 1 || fh < 1) { print "error: bias_gen with MF and MF2 not found in the netlist" > "/dev/stderr"; exit 1 } }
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
