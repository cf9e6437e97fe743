#!/usr/bin/env bash
# =============================================================================
# netlist.sh           xschem leaf cell to SPICE netlist
# =============================================================================
set -euo pipefail
sch=$1
out=$2
cell=$(basename "$sch" .sch)
root=$(cd "$(dirname "$0")/.." && pwd)

mkdir -p "$HOME/.xschem" "$(dirname "$out")"
rm -f "$out"

# xschem exits 10 under the kit's xschemrc even on a clean netlist, so its
# exit code is not used; the netlist itself and the log are checked instead.
log=$(dirname "$out")/$cell.log
xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" --tcl 'set undo_type memory' \
  -o "$(cd "$(dirname "$out")" && pwd)" -N "$(basename "$out")" "$sch" >"$log" 2>&1 || true

if [ ! -s "$out" ]; then
  echo "netlist.sh: xschem wrote no netlist for $cell (see $log)" >&2
  exit 1
fi
if ! grep -q "^\*\*\.subckt $cell " "$out"; then
  echo "netlist.sh: $out has no subcircuit $cell" >&2
  exit 1
fi
if grep -qiE "error|not found|unable" "$log"; then
  echo "netlist.sh: xschem reported a problem for $cell:" >&2
  cat "$log" >&2
  exit 1
fi
