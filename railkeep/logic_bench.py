# ------------------------------------------------------------------------------
# logic_bench.py        Controller bench and reset test in Icarus
# ------------------------------------------------------------------------------
"""Builds and runs the controller's plant bench and reset test in Icarus.

Each failing case is printed as a miss, followed by the figures
``failures = N`` and ``reset_unknowns = N``. A build or simulation that fails,
or a log that can't be read, ends the run with an error and no figure.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join("build", "logic")
CONTROLLER_SOURCES = ["rtl/railkeep_clock_gate.sv", "rtl/railkeep_ctrl.sv"]
BENCH_SOURCES = CONTROLLER_SOURCES + ["tb/logic/railkeep_plant.sv", "tb/logic/railkeep_bench.sv"]
RESET_SOURCES = CONTROLLER_SOURCES + ["tb/logic/railkeep_reset.sv"]

CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)( .*)?$")
CASE_REASON = re.compile(r" reason=(\S+)$")
BENCH_LINE = re.compile(r"^BENCH cases=(\d+) failures=(\d+)$")
RESET_LINE = re.compile(r"^RESET samples=(\d+) unknown_bits=(\d+)$")
UNKNOWN_LINE = re.compile(r"^UNKNOWN bit=(\d+)$")


class LogicBenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def parse_bench(text):
    """Return the list of (name, reason) of failing cases from the bench log."""
    cases = {}
    misses = []
    summary = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("CASE"):
            match = CASE_LINE.match(line)
            if not match:
                raise LogicBenchError(f"bench log line {number}: garbled case line '{line}'")
            name, verdict = match.group(1), match.group(2)
            if name in cases:
                raise LogicBenchError(f"bench log line {number}: case {name} reported twice")
            cases[name] = verdict
            if verdict == "FAIL":
                reason = CASE_REASON.search(line)
                if not reason:
                    raise LogicBenchError(f"bench log line {number}: failing case {name} gives no reason")
                misses.append((name, reason.group(1)))
        elif line.startswith("BENCH"):
            match = BENCH_LINE.match(line)
            if not match or summary is not None:
                raise LogicBenchError(f"bench log line {number}: unexpected summary '{line}'")
            summary = (int(match.group(1)), int(match.group(2)))

    if summary is None:
        raise LogicBenchError("bench log has no summary line, the run stopped early")
    total, failures = summary
    if total == 0:
        raise LogicBenchError("bench log reports no case")
    if total != len(cases) or failures != len(misses):
        raise LogicBenchError(f"bench summary says {total} cases and {failures} failures, "
                              f"the log lists {len(cases)} and {len(misses)}")
    return misses


def parse_reset(text):
    """Return the number of output bits seen unknown in the reset test log."""
    summary = None
    listed = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("RESET"):
            match = RESET_LINE.match(line)
            if not match or summary is not None:
                raise LogicBenchError(f"reset log line {number}: unexpected summary '{line}'")
            summary = (int(match.group(1)), int(match.group(2)))
        elif line.startswith("UNKNOWN"):
            if not UNKNOWN_LINE.match(line):
                raise LogicBenchError(f"reset log line {number}: garbled line '{line}'")
            listed += 1
    if summary is None:
        raise LogicBenchError("reset log has no summary line, the run stopped early")
    samples, unknowns = summary
    if samples == 0:
        raise LogicBenchError("reset test took no sample")
    if unknowns != listed:
        raise LogicBenchError(f"reset summary says {unknowns} unknown bits, the log lists {listed}")
    return unknowns


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def run_tool(command, log_path, work):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise LogicBenchError(f"'{' '.join(command)}' exited with {result.returncode} (see {log_path})\n{tail}")
    return text


def build(sources, image, work):
    paths = [os.path.join(ROOT, source) for source in sources]
    run_tool(["iverilog", "-g2012", "-o", image] + paths, os.path.join(work, image + ".log"), work)


def simulate(image, work, plusargs=()):
    return run_tool(["vvp", "-n", image] + list(plusargs), os.path.join(work, image + ".run.log"), work)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--first", type=int, help="first case index, while debugging")
    parser.add_argument("--last", type=int, help="last case index, while debugging")
    parser.add_argument("--trace", action="store_true", help="write build/logic/trace.txt")
    args = parser.parse_args(argv)

    plusargs = []
    if args.first is not None:
        plusargs.append(f"+first={args.first}")
    if args.last is not None:
        plusargs.append(f"+last={args.last}")
    if args.trace:
        plusargs.append("+trace")

    work = os.path.join(ROOT, BUILD)
    os.makedirs(work, exist_ok=True)
    try:
        build(BENCH_SOURCES, "bench.vvp", work)
        build(RESET_SOURCES, "reset.vvp", work)
        misses = parse_bench(simulate("bench.vvp", work, plusargs))
        unknowns = parse_reset(simulate("reset.vvp", work))
    except (LogicBenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, reason in misses:
        print(f"miss: {name} ({reason.replace(',', ', ')})")
    print(f"failures = {len(misses)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
