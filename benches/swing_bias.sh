#!/usr/bin/env bash
# Usage: bash benches/swing_bias.sh [DECK], from the project's root inside a signoff command bench;
# DECK (benches/swingbias.sp) holds a line "* SATURATION PROBES" where the probes go.
set -euo pipefail
deck=${1:-benches/swingbias.sp}
grep -q '^\* SATURATION PROBES$' "$deck" || { echo "error: no SATURATION PROBES line in $deck" >&2; exit 1; }
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# SATURATION PROBES
# One probe per MOS finger of swing_bias, named as the netlist names it. Left out, as in the
# system bench: the decoupling (drain and source on VSS) and the enable devices (gate on EN or ENB).
awk '
  function flush() {
    if (line == "") return
    n = split(line, f, " ")
    model = ""
    for (i = 2; i <= n; i++) if (tolower(f[i]) ~ /^sky130_fd_pr__[np]fet/) { model = tolower(f[i]); break }
    if (model != "" && i == 6) {
      d = toupper(f[2]); g = toupper(f[3]); s = toupper(f[4])
      if (!(d == "VSS" && s == "VSS") && g != "EN" && g != "ENB") {
        dev = "@m.xsb." tolower(f[1]) ".m" model
        printf "let sat = abs(%s[vds]) - abs(%s[vdsat])\n", dev, dev
        print "if sat < margin"
        print "  let margin = sat"
        print "end"
        print "let sat_devices = sat_devices + 1"
      }
    }
    line = ""
  }
  tolower($1) == ".subckt" && tolower($2) == "swing_bias" { inside = 1; print "let margin = 1e3"; print "let sat_devices = 0"; next }
  inside && tolower($1) == ".ends" { flush(); inside = 0; next }
  inside && /^\+/ { line = line " " substr($0, 2); next }
  inside { flush(); if ($1 ~ /^[Xx]/) line = $0 }
' "$SIGNOFF_NETLIST" > "$dir/sat_probes.sp"
probes=$(grep -c '^let sat = ' "$dir/sat_probes.sp" || true)
# The schematic has 16 such devices; an extraction has one per finger
if [ "$probes" -lt 16 ]; then
  echo "error: $probes saturation probes found in swing_bias of $SIGNOFF_NETLIST, 16 or more expected" >&2
  exit 1
fi

{
  head -n 1 "$deck"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$deck" | sed "/^\* SATURATION PROBES$/r $dir/sat_probes.sp"
} > "$dir/run.sp"

# Any ngspice error voids the run, as it does for a plain deck
(cd "$dir" && ngspice -b run.sp > run.log 2>&1) || { echo "error: ngspice failed on $dir/run.sp" >&2; exit 1; }
if grep -E -i '^(error|.*fatal)' "$dir/run.log" >&2; then
  echo "error: ngspice reported an error in $dir/run.log" >&2
  exit 1
fi
grep -E '^[a-z_][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$' "$dir/run.log"
echo "sat_devices = $probes"
