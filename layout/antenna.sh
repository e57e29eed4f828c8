#!/usr/bin/env bash
# Usage: bash layout/antenna.sh CELL [FOLDER], from the project's root; prints antenna_violations = N
# for CELL and the cells it holds, read from FOLDER (build/layout)
set -euo pipefail
cell=${1:?usage: layout/antenna.sh CELL [FOLDER]}
folder=${2:-build/layout}
dir=$(realpath -m "${SIGNOFF_DIR:-build/antenna}/antenna_work")
test -s "$folder/$cell.mag" || { echo "error: no $folder/$cell.mag" >&2; exit 1; }
rm -rf "$dir" && mkdir -p "$dir"

# Extract a copy, so that the .ext files stay out of the layout folder
cp "$folder"/*.mag "$dir"
cat > "$dir/antenna.tcl" <<TCL
load $cell
select top cell
extract do local
extract all
# Clear extraction's own notes (a MOS capacitor's missing terminal, a diode's boundary), so
# that only antenna errors are counted
feedback clear
antennacheck
puts "antenna_feedback [feedback count]"
quit -noprompt
TCL
(cd "$dir" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" antenna.tcl < /dev/null > antenna.log 2>&1) \
  || { echo "error: magic failed, see $dir/antenna.log" >&2; exit 1; }
grep -q '^antennacheck finished\.$' "$dir/antenna.log" || { echo "error: the antenna check did not finish, see $dir/antenna.log" >&2; exit 1; }
count=$(sed -n 's/^antenna_feedback \([0-9][0-9]*\)$/\1/p' "$dir/antenna.log")
[ -n "$count" ] || { echo "error: no feedback count in $dir/antenna.log" >&2; exit 1; }
echo "antenna_violations = $count"
