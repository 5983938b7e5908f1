#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# netlist.sh            Leaf xschem schematics to SPICE subcircuits
# ------------------------------------------------------------------------------
set -euo pipefail

out=${1:?output folder}
shift
mkdir -p "$out"
export PDK=ihp-sg13g2

# xschem exits 1 without a netlist where HOME has no .xschem folder
export HOME=${HOME:-/tmp}
mkdir -p "$HOME/.xschem"

for schematic in "$@"; do
    cell=$(basename "$schematic" .sch)
    rm -f "$out/$cell.spice"
    xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
        --tcl "set top_is_subckt 1; set undo_type memory; set netlist_dir $out" \
        -o "$out" "$schematic" >"$out/$cell.log" 2>&1 || true
    if [ ! -s "$out/$cell.spice" ] || ! grep -q "^\.subckt $cell " "$out/$cell.spice"; then
        echo "netlist.sh: no subcircuit for $cell (see $out/$cell.log)" >&2
        exit 1
    fi
done
