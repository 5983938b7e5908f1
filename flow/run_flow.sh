#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh           Controller through the kit's OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

# The flow's make runs in FLOW_HOME, so a relative folder would land there
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
start=$(date +%s)

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed (see $work/flow.log)" >&2
    exit 1
fi

# Run time
# The stamp marks a finished flow for make and records its wall and CPU time.
# times runs in this shell, because a pipeline's subshell sees no children.
times >"$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m")
        total += part[1] * 60 + part[2]
    }
    printf "%.0f", total
}')
printf 'wall_s = %d\ncpu_s = %s\ncores = %s\n' "$(( $(date +%s) - start ))" "$cpu" "$cores" >"$work/flow.done"
