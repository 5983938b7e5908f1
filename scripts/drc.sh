#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# drc.sh                Kit's KLayout DRC of a GDS, on one thread
# ------------------------------------------------------------------------------
set -euo pipefail

gds=${1:?GDS file}
out=${2:?report folder}
top=$(basename "$gds" .gds)
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}

rm -rf "$out"
mkdir -p "$out"

# run_drc.py takes its thread count from --density_thr, also for the main rules
"$python" "$deck" --path "$gds" --topcell "$top" --run_dir "$out" \
    --mp 1 --density_thr 1 --no_density >"$out/drc.log" 2>&1 || true

report=$(ls "$out"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$report" ]; then
    echo "drc.sh: no report from the DRC run (see $out/drc.log)" >&2
    exit 1
fi

"$python" - "$report" <<'PY'
import collections
import sys

import klayout.rdb as rdb

db = rdb.ReportDatabase("")
db.load(sys.argv[1])
count = collections.Counter()
for item in db.each_item():
    count[db.category_by_id(item.category_id()).name()] += 1
for rule, number in sorted(count.items()):
    print(f"drc: {rule:12s} {number}")
print(f"drc: {sum(count.values())} errors")
sys.exit(1 if count else 0)
PY
