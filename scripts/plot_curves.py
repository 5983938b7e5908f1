#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_curves.py        Datasheet curves from the bench runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves as small PNG files from signoff sim run folders.

    plot_curves.py startup  RUN_DIR  PNG    regulate.dat: VOUT, CAL and LOCKED
    plot_curves.py step     STEP_DIR RELEASE_DIR PNG    load_step.dat, load_release.dat
    plot_curves.py offset   OFFSET_ROOT PNG              offset_mc sample logs
    plot_curves.py trim     RUN_DIR  PNG                 trim_transfer run log

A missing file or figure ends the script with an error and no picture.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from railkeep.measure import MeasureError, load_table  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 100
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def run_vdd(run_dir):
    deck = os.path.join(run_dir, "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"no deck {deck}")
    with open(deck) as handle:
        for line in handle:
            match = re.match(r"\.param\s+vdd\s*=\s*([0-9.]+)", line)
            if match:
                return float(match.group(1))
    raise PlotError(f"{deck}: no vdd parameter")


def figures(log):
    if not os.path.isfile(log):
        raise PlotError(f"no run log {log}")
    values = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"plot_curves: wrote {png}")


# ------------------------------------------------------------------------------
# Start-up sequence
# ------------------------------------------------------------------------------

def startup(run_dir, png):
    table = load_table(os.path.join(run_dir, "regulate.dat"), ["vout", "locked", "cal"])
    vdd = run_vdd(run_dir)
    time = 1e6 * table["time"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, 1e3 * table["vout"], color="tab:blue", linewidth=0.8, label="VOUT")
    axis.axhspan(785, 815, color="tab:green", alpha=0.15, label="800 mV within 15 mV")
    axis.set_xlabel("time from start (us)")
    axis.set_ylabel("VOUT (mV)")
    logic = axis.twinx()
    logic.plot(time, table["cal"] > vdd / 2, color="tab:orange", linewidth=0.8, label="CAL")
    logic.plot(time, 1.1 * (table["locked"] > vdd / 2), color="tab:red", linewidth=0.8, label="LOCKED")
    logic.set_ylim(-0.1, 3.5)
    logic.set_yticks([])
    lines = axis.get_legend_handles_labels()
    more = logic.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right", fontsize=8)
    save(figure, png)


# ------------------------------------------------------------------------------
# Load step and release
# ------------------------------------------------------------------------------

def step(step_dir, release_dir, png):
    # The load changes at 8 us in load_step and at 4 us in load_release
    runs = [(step_dir, "load_step.dat", "0.4 to 3 mA at 8 us", 7.5),
            (release_dir, "load_release.dat", "3 to 0.1 mA at 4 us", 3.5)]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (run_dir, name, title, start) in zip(axes, runs):
        table = load_table(os.path.join(run_dir, name), ["vout"])
        time = 1e6 * table["time"]
        shown = time >= start
        if not shown.any():
            raise PlotError(f"{run_dir}: {name} ends before {start} us")
        axis.plot(time[shown], 1e3 * table["vout"][shown], color="tab:blue", linewidth=0.6)
        axis.axhspan(785, 815, color="tab:green", alpha=0.15)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("VOUT (mV)")
    save(figure, png)


# ------------------------------------------------------------------------------
# Offset before and after trim
# ------------------------------------------------------------------------------

def offset(root, png):
    logs = sorted(glob.glob(os.path.join(root, "spec", "offset_mc", "*", "run.log")))
    if not logs:
        raise PlotError(f"no offset_mc run logs under {root}")
    untrimmed, residual = [], []
    for log in logs:
        values = figures(log)
        if "untrimmed_mv" not in values or "residual_mv" not in values:
            raise PlotError(f"{log}: no untrimmed_mv or residual_mv")
        untrimmed.append(values["untrimmed_mv"])
        residual.append(values["residual_mv"])
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(-30, 30.5, 1.0)
    axis.hist(untrimmed, bins=bins, color="tab:gray", alpha=0.7, label=f"untrimmed ({len(untrimmed)} samples)")
    axis.hist(residual, bins=bins, color="tab:blue", alpha=0.8, label="after trim")
    axis.axvspan(-4, 4, color="tab:green", alpha=0.12, label="4 mV limit")
    axis.set_xlabel("StrongARM input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    save(figure, png)


# ------------------------------------------------------------------------------
# Trim transfer
# ------------------------------------------------------------------------------

def trim(run_dir, png):
    values = figures(os.path.join(run_dir, "run.log"))
    codes = np.arange(-15, 16)
    trips = []
    for code in codes:
        name = f"trip_mv_{'m' if code < 0 else 'p'}{abs(code)}"
        if name not in values:
            raise PlotError(f"{run_dir}: no figure {name}")
        trips.append(values[name])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, trips, marker="o", markersize=3, linewidth=0.8, color="tab:blue")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold (mV)")
    axis.grid(alpha=0.3)
    save(figure, png)


def main(argv):
    commands = {"startup": (startup, 2), "step": (step, 3), "offset": (offset, 2), "trim": (trim, 2)}
    if len(argv) < 1 or argv[0] not in commands or len(argv) - 1 != commands[argv[0]][1]:
        print(__doc__, file=sys.stderr)
        return 2
    function, _ = commands[argv[0]]
    try:
        function(*argv[1:])
    except (PlotError, MeasureError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
