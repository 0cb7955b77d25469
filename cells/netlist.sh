#!/bin/sh
set -u

if [ $# -ne 1 ]; then
  echo "usage: $0 output_folder" >&2
  exit 2
fi

cells="remneut_pair remneut_feed remneut_mirror remneut_match_in remneut_match_out remneut_step_base remneut_step_port"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1" || exit 1
out=$(cd "$1" && pwd)
mkdir -p "$HOME/.xschem" || exit 1

# ENVIRONMENT
export PDK=ihp-sg13g2
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"

# Run from the project root: the cells name the coils as cells/coil.sym,
# which xschem resolves against its working folder.
cd "$root" || exit 1

# NETLIST EACH CELL
status=0
for cell in $cells; do
  netlist="$out/$cell.spice"
  rm -f "$netlist"
  # xschem keeps only the last --tcl option, so both settings share one.
  log=$(xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
    --rcfile "$rcfile" -o "$out" -N "$cell.spice" "cells/$cell.sch" 2>&1)
  if ! grep -q "^\.subckt $cell " "$netlist" 2>/dev/null; then
    printf '%s\n' "$log" >&2
    echo "$0: $cell: netlist missing or without a .subckt line" >&2
    status=1
  elif grep -q "IS MISSING" "$netlist"; then
    echo "$0: $cell: symbol not found, see $netlist" >&2
    status=1
  fi
done
exit $status
