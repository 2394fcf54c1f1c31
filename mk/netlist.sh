#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
  echo "usage: $0 CELL OUTDIR [SCHEMATIC]" >&2
  exit 2
fi

cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=${3:-$root/cells/$cell/$cell.sch}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

if [ ! -f "$schematic" ]; then
  echo "netlist: no schematic $schematic" >&2
  exit 1
fi

mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

# xschem makes ~/.xschem on first use, but a run that loses that race to a
# parallel one exits 1 without a netlist
mkdir -p "$HOME/.xschem"

xschem -n -s -q -x \
  --rcfile "$rcfile" \
  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$root/cells:$root/macro" \
  -o "$outdir" -N "$cell.spice" \
  "$schematic"

if ! grep -Eiq "^\.subckt $cell( |\$)" "$netlist" 2>/dev/null; then
  echo "netlist: no .subckt $cell in $netlist" >&2
  exit 1
fi

# xschem exits 0 when a symbol is not found
if grep -q 'IS MISSING' "$netlist"; then
  echo "netlist: missing symbol in $netlist" >&2
  exit 1
fi

# models come from the bench, never from the cell netlist
if grep -Eiq '^\.(lib|include|inc)\b' "$netlist"; then
  echo "netlist: model include in $netlist" >&2
  exit 1
fi
