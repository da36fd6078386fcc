#!/usr/bin/env bash
# Netlist one xschem cell
set -euo pipefail
schematic=$1
out_dir=$2
cell=$(basename "$schematic" .sch)
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT PDK=ihp-sg13g2

# Give xschem a private HOME, because it exits with no netlist when ~/.xschem is missing
xhome=$(mktemp -d)
mkdir -p "$xhome/.xschem" "$out_dir"
trap 'rm -rf "$xhome"' EXIT

echo "netlist $cell"
HOME=$xhome xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out_dir" -N "$cell.spice" "$schematic" >"$out_dir/$cell.log" 2>&1

# Refuse a netlist that xschem cut short or wrote without its subcircuit
if ! grep -q "^\.subckt $cell " "$out_dir/$cell.spice" || ! grep -q "^\.ends" "$out_dir/$cell.spice"; then
    echo "netlist of $cell is incomplete, see $out_dir/$cell.log" >&2
    exit 1
fi
