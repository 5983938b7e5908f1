#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cosim.sh              Controller library for ngspice d_cosim
# ------------------------------------------------------------------------------
set -euo pipefail

target=${1:?output library}
shift
root=$(pwd)
work=build/cosim/work
rm -rf "$work"
mkdir -p "$work"

sources=()
for file in "$@"; do sources+=("$root/$file"); done
(cd "$work" && ngspice vlnggen -- --top-module railkeep_cosim -Wno-fatal "${sources[@]}") \
    >"$work/build.log" 2>&1 || true

# vlnggen names its output after the first .v file; with .sv sources alone it
# is a bare ".so"
if [ ! -s "$work/.so" ]; then
    echo "cosim.sh: no library built (see $work/build.log)" >&2
    exit 1
fi

# the top cell's node list follows this page order
order=$(grep -o 'VL_DATA([0-9]*,dout[0-9]' "$work/_obj_dir/outputs.h" | sed 's/.*,//' | tr '\n' ' ')
if [ "$order" != "dout0 dout1 dout2 dout3 " ]; then
    echo "cosim.sh: output pages come in the order '$order', not dout0 to dout3" >&2
    exit 1
fi
cp "$work/.so" "$target"
