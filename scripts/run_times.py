#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py          Wall time of each bench run of a sign-off run
# ------------------------------------------------------------------------------
"""Prints the wall time of every run under a signoff output folder.

    run_times.py build/signoff/elm-railkeep

A run's time is taken from its deck (written when the run starts) to the
newest file in its folder (the log or the post-processing output). With no
more runs than cores this is close to the run's CPU time.
"""

import glob
import os
import sys


def runs(root):
    for deck in sorted(glob.glob(os.path.join(root, "**", "run.sp"), recursive=True)):
        folder = os.path.dirname(deck)
        start = os.path.getmtime(deck)
        end = max(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
        yield os.path.relpath(folder, root), (end - start) / 60


def main(argv):
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print(__doc__, file=sys.stderr)
        return 2
    found = list(runs(argv[0]))
    if not found:
        print(f"run_times: no run.sp under {argv[0]}", file=sys.stderr)
        return 1
    by_bench = {}
    for folder, minutes in found:
        print(f"{minutes:7.1f} min  {folder}")
        parts = folder.split(os.sep)
        bench = parts[1] if len(parts) > 2 and parts[0] == "spec" else parts[0]
        by_bench.setdefault(bench, []).append(minutes)
    print()
    for bench, times in sorted(by_bench.items()):
        print(f"{bench:20s} runs {len(times):3d}  least {min(times):6.1f}  most {max(times):6.1f}  total {sum(times):7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
