#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py    Electrical characteristics from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the datasheet's electrical characteristics table.

    datasheet_table.py VALUES_CSV RUN_NAME OUT_RST

VALUES_CSV is the spec/values.csv that `signoff run` leaves, RUN_NAME names
that run in the table's caption, and the rows' words and limits come from
the sign-off configuration. A row that the run left with no figure is listed
as such, and its reason stands on signoff/pending. The quiescent rows are
written as missed instead, with the figures of the runs outside sign-off.
"""

import csv
import os
import sys
import textwrap
import tomllib

ROOT = os.path.join(os.path.dirname(__file__), "..")
CONFIGS = ["signoff/elm-railkeep.limits.toml", "signoff/elm-railkeep.toml"]
NETLIST_WORDS = {"schematic": "schematic", "extracted": "extracted", "model": "model"}

# Rows the sign-off run gives no figure for, but which runs outside it
# already miss. They are written as missed, with the figures and their runs,
# so that the table does not read as if they might still be met.
QUIESCENT_MISSED = (
    "missed, no iq_ua printed. The logic alone draws about 405 uW in TRACK "
    "(some 340 uA at 1.2 V, OpenSTA report_power on the routed controller with "
    "the typical Liberty, outside CI) beside the analog part's 63.2 uA "
    "(quiescent, CI sign-off run of revision 29bd7f1)"
)
MISSED_OUTSIDE_RUN = {
    "quiescent": ["-", QUIESCENT_MISSED, "-", "Liberty (logic), schematic (analog)"],
    "quiescent_stretch": ["-", "missed, as the row above", "-", "Liberty (logic), schematic (analog)"],
}


class TableError(Exception):
    pass


def rows():
    found = []
    for name in CONFIGS:
        with open(os.path.join(ROOT, name), "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def figures(path):
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    by_row = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values file (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has no number ({line['value']})")
            by_row.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return by_row


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    text = " and ".join(parts) or "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(values, run):
    caption = (
        f"The figures below come from {run}. Minimum and maximum are taken over "
        "every corner and condition of the row, and typical is the typical corner's "
        "figure (or its range where the row has several conditions there). "
        "Netlist is the top level's as the run labels it. Every run of the whole "
        "regulator holds the droop path as extracted from its layout (capacitance "
        "only) and the other blocks as schematics. A row with no figure has its "
        "reason on signoff/pending, and a row marked missed is missed by the "
        "figures of the runs that it names."
    )
    lines = textwrap.wrap(caption, 76) + [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Unit",
        "     - Limit",
        "     - Minimum",
        "     - Typical",
        "     - Maximum",
        "     - Netlist",
    ]
    for spec in rows():
        found = values.get(spec["name"], [])
        if found:
            numbers = [value for _, value, _ in found]
            typical = [value for where, value, _ in found if where.split()[0] == "typical"]
            if not typical:
                typical_text = "-"
            elif min(typical) == max(typical):
                typical_text = number(typical[0])
            else:
                typical_text = f"{number(min(typical))} to {number(max(typical))}"
            netlists = sorted({NETLIST_WORDS.get(netlist, netlist) for _, _, netlist in found})
            cells = [number(min(numbers)), typical_text, number(max(numbers)), ", ".join(netlists)]
        elif spec["name"] in MISSED_OUTSIDE_RUN:
            cells = MISSED_OUTSIDE_RUN[spec["name"]]
        else:
            cells = ["no figure", "-", "-", "-"]
        lines += [
            f"   * - {spec.get('about', spec['name'])} ({spec['name']})",
            f"     - {spec.get('unit', '')}",
            f"     - {limit(spec)}",
        ] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    values_csv, run, out = argv
    try:
        text = table(figures(values_csv), run)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    header = (
        ".. ----------------------------------------------------------------------------\n"
        ".. electrical.rst        Generated by scripts/datasheet_table.py, do not edit\n"
        ".. ----------------------------------------------------------------------------\n\n"
    )
    with open(out, "w") as handle:
        handle.write(header + text)
    print(f"datasheet_table: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
