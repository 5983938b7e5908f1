# ------------------------------------------------------------------------------
# flow_bench.py         Controller slack and routing from the OpenROAD flow
# ------------------------------------------------------------------------------
"""Runs flow/run_flow.sh and prints the figures of its reports.

The figures are ``slack_slow_ns`` and ``slack_fast_ns`` (the worst setup or
hold slack at that corner, after routing, with parasitics extracted) and
``route_violations`` (detailed-routing DRC errors and antenna nets). The
worst register-to-register setup slack at slow is printed beside them,
because the port budgets set the worst slack but the margin for a supply
below the slow Liberty's lies in the internal paths. A flow
that fails, or a report that is missing or can't be read, ends the run with
an error and no figure.
"""

import argparse
import json
import math
import os
import subprocess
import sys

CORNERS = ("slow", "fast")
DESIGN = "railkeep_ctrl"
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_json(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise FlowError(f"{path}: not JSON ({error})")


def worst_slack(report, name="report"):
    """Return the worst slack in ns of a report_checks JSON report."""
    checks = report.get("checks") if isinstance(report, dict) else None
    if not checks:
        raise FlowError(f"{name}: no timing check")
    slacks = []
    for check in checks:
        slack = check.get("slack") if isinstance(check, dict) else None
        if not isinstance(slack, (int, float)) or not math.isfinite(slack):
            raise FlowError(f"{name}: check without a finite slack")
        slacks.append(1e9 * slack)
    return min(slacks)


def metric(metrics, key, name="metrics"):
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name}: no figure {key}")
    return value


def route_violations(metrics, name="metrics"):
    drc = metric(metrics, "detailedroute__route__drc_errors", name)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", name)
    return int(drc) + int(antenna)


def run_time(path):
    """Wall and CPU seconds from run_flow.sh's stamp of a finished flow."""
    if not os.path.isfile(path):
        raise FlowError(f"no stamp {path}, so the flow did not finish")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                if not equals:
                    raise ValueError
                values[name.strip()] = float(value)
            except ValueError:
                raise FlowError(f"{path}:{number}: not 'name = number'")
    if "wall_s" not in values or "cpu_s" not in values:
        raise FlowError(f"{path}: no wall_s or cpu_s")
    return {"wall_s": values["wall_s"], "cpu_s": values["cpu_s"]}


def figures(work):
    """Collect the bench figures from a finished flow under work."""
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    result = {}

    for corner in CORNERS:
        setup = worst_slack(read_json(os.path.join(reports, f"6_{corner}_max.json")), f"{corner} setup")
        hold = worst_slack(read_json(os.path.join(reports, f"6_{corner}_min.json")), f"{corner} hold")
        internal = worst_slack(read_json(os.path.join(reports, f"6_{corner}_internal.json")),
                               f"{corner} register to register")
        result[f"setup_{corner}_ns"] = setup
        result[f"hold_{corner}_ns"] = hold
        result[f"internal_{corner}_ns"] = internal
        result[f"slack_{corner}_ns"] = min(setup, hold)

    route = os.path.join(logs, "5_2_route.json")
    result["route_violations"] = route_violations(read_json(route), route)

    stamp = os.path.join(work, "flow.done")
    result.update(run_time(stamp))

    final = os.path.join(logs, "6_report.json")
    summary = read_json(final)
    result["cells"] = int(metric(summary, "finish__design__instance__count__stdcell", final))
    result["cell_area_um2"] = metric(summary, "finish__design__instance__area__stdcell", final)
    result["die_area_um2"] = metric(summary, "finish__design__die__area", final)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(prog="railkeep.flow_bench")
    parser.add_argument("--work", help="run the flow afresh in this folder (default: make flow into build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of a finished flow")
    args = parser.parse_args(argv)
    work = args.work or os.path.join(root, "build", "flow")

    try:
        if args.reuse:
            pass
        elif args.work:
            run = subprocess.run([os.path.join(root, "flow", "run_flow.sh"), work])
            if run.returncode != 0:
                raise FlowError(f"run_flow.sh ended with status {run.returncode}")
        else:
            # make runs the flow again only where the RTL or flow/ changed
            run = subprocess.run(["make", "-C", root, "flow"], stdout=sys.stderr)
            if run.returncode != 0:
                raise FlowError(f"make flow ended with status {run.returncode}")
        result = figures(work)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"routed: {result['cells']} cells, {result['cell_area_um2']:.0f} um2 of cells, "
          f"die {result['die_area_um2']:.0f} um2")
    for corner in CORNERS:
        print(f"{corner}: setup {result[f'setup_{corner}_ns']:.3f} ns, hold {result[f'hold_{corner}_ns']:.3f} ns, "
              f"register to register {result[f'internal_{corner}_ns']:.3f} ns")
    print(f"flow run: {result['wall_s']:.0f} s wall, {result['cpu_s']:.0f} s CPU")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.3f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"internal_slack_slow_ns = {result['internal_slow_ns']:.3f}")
    print(f"cells = {result['cells']}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
