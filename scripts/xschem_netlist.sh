#!/usr/bin/env bash
# Netlist one xschem leaf as a .subckt into build/netlist.
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/netlist
mkdir -p "$out"

# xschem wants a writable ~/.xschem, and CI runs with an empty HOME
xhome=$(mktemp -d)
mkdir -p "$xhome/.xschem"
trap 'rm -rf "$xhome"' EXIT

rm -f "$out/$cell.spice"
# xschem exits non-zero on ERC warnings, so the netlist itself is checked below
HOME=$xhome xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$out" -N "$cell.spice" "$root/xschem/$cell.sch" >"$out/$cell.log" 2>&1 || true

if ! grep -qi "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null || ! grep -qi "^\.ends" "$out/$cell.spice"; then
  echo "xschem_netlist: no .subckt $cell in $out/$cell.spice" >&2
  cat "$out/$cell.log" >&2
  exit 1
fi
if grep -qi "error" "$out/$cell.log"; then
  echo "xschem_netlist: errors netlisting $cell" >&2
  cat "$out/$cell.log" >&2
  exit 1
fi
