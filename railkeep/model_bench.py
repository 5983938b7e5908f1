# ------------------------------------------------------------------------------
# model_bench.py        Model parameters from block decks, model against transistors
# ------------------------------------------------------------------------------
"""Runs under signoff as a command bench, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. With --blocks, or in a mismatch sample, it stops after the
model's parameters and leaves out the transistor step. Any failed simulation
or figure it cannot take ends the run non-zero.
"""

import json
import os
import re
import subprocess
import sys

import numpy as np

from railkeep import measure
from railkeep.model import TARGET_V, BAND_V, ModelError, Parameters, Regulator, Scenario

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VOUT_DECK = "benches/model_vout.sp"
RAMP_DECK = "benches/model_ramp.sp"
CMP_DECK = "benches/model_strongarm.sp"
STEP_DECK = "benches/model_step.sp"
NOISE_DECK = "benches/offset_mc.sp"

T_CODE = 464e-9
T_STEP = 2.5e-6
T_AFTER = 0.15e-6
RESPONSE_SPAN = 40e-9
RESPONSE_STEP = 0.25e-9
LOAD_EDGE = 20e-9
NOMINAL_TAPS = (0.84, 0.76, 0.72)
RAMP_SLOPE = 10e6
SLOW_SLOPE = 2.5e6
HOLD_SLOPES = (14.5e6, 15e6)

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"simulation interrupted|no such vector|cannot open", re.I | re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline(path):
    """Deck lines with $ROOT replaced and the project's own includes inlined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
            if match:
                lines += inline(os.path.join(ROOT, match.group(1)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def run_deck(deck, folder, params=()):
    """Write the deck behind the corner's header and cells, run ngspice, and
    return its log. Any ngspice error or a missing log fails the bench."""
    os.makedirs(folder, exist_ok=True)
    lines = inline(os.path.join(ROOT, deck))
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}\n",
            f".include {os.environ['SIGNOFF_NETLIST']}\n"]
    head += [f".param {name} = {value}\n" for name, value in params]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.writelines(head + lines[1:])
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        why = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({why}), see {log_path}")
    return text


def figures_of(text):
    """The 'figure NAME [INDEX] VALUE' lines that a block deck echoes."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == "figure":
            try:
                values[" ".join(parts[1:-1])] = float(parts[-1])
            except ValueError:
                raise BenchError(f"garbled figure line '{line.strip()}'")
    return values


def table(folder, name, columns):
    """Columns of a wrdata file by name. Sweeps have no time column, so the
    column reader is used without the time checks of the regulator measures."""
    path = os.path.join(folder, name)
    found = measure.read_columns(path, columns, error=BenchError, kind="data")
    if not all(np.all(np.isfinite(values)) for values in found.values()):
        raise BenchError(f"{path}: values that are not finite")
    return found


def crossing(x, y, level, rising, after=None):
    """First x where y crosses level in the given sense, after x = after."""
    start = 0 if after is None else int(np.searchsorted(x, after))
    above = y[start:] > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    if len(edges) == 0:
        return None
    i = start + edges[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def need(value, what):
    if value is None:
        raise BenchError(f"no {what} in the block decks")
    return value


# ------------------------------------------------------------------------------
# Parameters from the block decks
# ------------------------------------------------------------------------------

def vout_parameters(folder, vdd, text):
    found = figures_of(text)
    for name in ("tap_vh", "tap_vt", "tap_vl", "tap_vl1", "capacitance"):
        if name not in found:
            raise BenchError(f"{VOUT_DECK} printed no {name}")
    off = table(folder, "model_array_off.dat", ["v-sweep", "array_off", "load_full"])
    fine = table(folder, "model_array_fine.dat", ["v-sweep", "array_fine"])
    coarse = table(folder, "model_array_coarse.dat", ["v-sweep", "array_coarse"])
    group1 = table(folder, "model_group1.dat", ["v-sweep", "group1"])
    group2 = table(folder, "model_group2.dat", ["v-sweep", "group2"])
    groups_off = table(folder, "model_groups_off.dat", ["v-sweep", "groups_off"])
    grid = off["v-sweep"]
    for other in (fine, coarse, group1, group2, groups_off):
        if len(other["v-sweep"]) != len(grid) or np.any(np.abs(other["v-sweep"] - grid) > 1e-9):
            raise BenchError("the VOUT sweeps of the array and groups differ")

    unit = (fine["array_fine"] - off["array_off"]) / 64
    unit_08 = float(np.interp(TARGET_V, grid, unit))
    if unit_08 <= 0:
        raise BenchError(f"fine unit current {unit_08:g} A at 0.8 V")
    working = (grid > 0.6) & (grid < 0.86)
    ratio = float(np.mean((coarse["array_coarse"] - off["array_off"])[working] / (64 * unit[working])))
    load_full = off["load_full"]
    load_08 = float(np.interp(TARGET_V, grid, load_full))

    units = table(folder, "model_units.dat", ["v-sweep", "code_current"])["code_current"]
    if len(units) != 65:
        raise BenchError(f"model_units.dat holds {len(units)} codes, 65 expected")
    steps = np.diff(units)

    # thresholds against the ideal taps, moved to the ladder's own taps
    up = table(folder, "model_zone_up.dat", ["v-sweep", "zh_up", "zl_up", "zl1_up"])
    down = table(folder, "model_zone_down.dat", ["v-sweep", "zh_down", "zl_down", "zl1_down"])
    half = vdd / 2
    ideal_set = [need(crossing(up["v-sweep"], up["zh_up"], half, True), "ZH rising threshold"),
                 need(crossing(-down["v-sweep"], down["zl_down"], half, True), "ZL falling threshold"),
                 need(crossing(-down["v-sweep"], down["zl1_down"], half, True), "ZL1 falling threshold")]
    ideal_set[1], ideal_set[2] = -ideal_set[1], -ideal_set[2]
    ideal_clear = [-need(crossing(-down["v-sweep"], down["zh_down"], half, False), "ZH falling threshold"),
                   need(crossing(up["v-sweep"], up["zl_up"], half, False), "ZL rising threshold"),
                   need(crossing(up["v-sweep"], up["zl1_up"], half, False), "ZL1 rising threshold")]
    taps = (found["tap_vh"], found["tap_vl"], found["tap_vl1"])
    shift = [tap - nominal for tap, nominal in zip(taps, NOMINAL_TAPS)]

    load = table(folder, "model_load.dat", ["time", "load_step"])
    before = float(np.interp(15e-9, load["time"], load["load_step"]))
    after = float(np.mean(load["load_step"][load["time"] > 100e-9]))
    edge = 20e-9
    load_time = np.arange(0, 60e-9 + 1e-15, RESPONSE_STEP)
    shape = (np.interp(edge + load_time, load["time"], load["load_step"]) - before) / (after - before)

    return dict(
        vin=vdd, capacitance=found["capacitance"], vt=found["tap_vt"],
        vout_grid=grid.tolist(), unit_current=unit.tolist(), array_leakage=off["array_off"].tolist(),
        coarse_ratio=ratio,
        group_current=[(group1["group1"] - groups_off["groups_off"]).tolist(),
                       (group2["group2"] - groups_off["groups_off"]).tolist()],
        load_ratio=(load_full / load_08).tolist(), load_before=before, load_after=after,
        load_time=load_time.tolist(), load_shape=shape.tolist(),
        zone_set=[level + move for level, move in zip(ideal_set, shift)],
        zone_clear=[level + move for level, move in zip(ideal_clear, shift)],
    ), dict(ideal_set=ideal_set, ideal_clear=ideal_clear, unit_08=unit_08,
            unit_sigma=float(np.std(steps) / np.mean(steps)), code_current=units)


def ramp_parameters(folder, vdd, vout_found, found):
    """Flag delays from the trip crossing to half swing, HOLD from the ZH flag to
    half the array current, and each group's response as a share of its DC
    current at the instantaneous VOUT."""
    half = vdd / 2
    ideal_set, ideal_clear = found["ideal_set"], found["ideal_clear"]
    grid = np.asarray(vout_found["vout_grid"])
    dc = [np.asarray(vout_found["group_current"][g]) for g in range(2)]

    one = table(folder, "model_ramp_group1.dat", ["time", "vout", "zh", "zl", "zl1", "hold", "groups", "array"])
    both = table(folder, "model_ramp_both.dat", ["time", "vout", "zl", "zl1", "groups"])
    slow = table(folder, "model_ramp_slow.dat", ["time", "vout", "zl", "groups"])
    t, v = one["time"], one["vout"]

    def delay(time, vout, flag, level, into, rising_vout, rising_flag, after=None, what=""):
        cross = need(crossing(time, vout, level, rising_vout, after), f"{what} threshold crossing")
        flagged = need(crossing(time, flag, half, rising_flag, cross), f"{what} flag edge")
        return cross, flagged, flagged - cross

    _, zl_on, zl_set = delay(t, v, one["zl"], ideal_set[1], True, False, True, what="ZL set")
    _, zl_off, zl_clear = delay(t, v, one["zl"], ideal_clear[1], False, True, False, zl_on, "ZL clear")
    _, zh_on, zh_set = delay(t, v, one["zh"], ideal_set[0], True, True, True, zl_off, "ZH set")
    _, zh_off, zh_clear = delay(t, v, one["zh"], ideal_clear[0], False, False, False, zh_on, "ZH clear")
    tb, vb = both["time"], both["vout"]
    _, zl1_on, zl1_set = delay(tb, vb, both["zl1"], ideal_set[2], True, False, True, what="ZL1 set")
    _, zl1_off, zl1_clear = delay(tb, vb, both["zl1"], ideal_clear[2], False, True, False, zl1_on, "ZL1 clear")
    _, _, zl_set_slow = delay(slow["time"], slow["vout"], slow["zl"], ideal_set[1], True, False, True,
                              what="slow ZL set")
    delay_slope = (zl_set_slow - zl_set) / (1 / np.sqrt(SLOW_SLOPE) - 1 / np.sqrt(RAMP_SLOPE))

    # HOLD, from the ZH flag to half the array current
    array = one["array"]
    level_on = float(np.interp(zh_on - 1e-9, t, array))
    hold_set = need(crossing(t, array, level_on / 2, False, zh_on - 2e-9), "array turning off") - zh_on
    level_back = float(np.mean(array[t > t[-1] - 5e-9]))
    hold_release = need(crossing(t, array, level_back / 2, True, zh_off - 2e-9), "array turning on") - zh_off

    # group responses on a common time grid
    age = np.arange(0, RESPONSE_SPAN + 1e-15, RESPONSE_STEP)

    def share(time, vout, current, origin, g):
        at = origin + age
        return np.interp(at, time, current) / np.interp(np.interp(at, time, vout), grid, dc[g])

    group2 = np.interp(tb, t, one["groups"])
    group2 = both["groups"] - group2
    on = [share(t, v, one["groups"], zl_on, 0), share(tb, vb, group2, zl1_on, 1)]
    off = [share(t, v, one["groups"], zl_off, 0), share(tb, vb, group2, zl1_off, 1)]

    return dict(
        response_time=age.tolist(), group_on=[a.tolist() for a in on], group_off=[a.tolist() for a in off],
        set_delay=[zh_set, zl_set, zl1_set], clear_delay=[zh_clear, zl_clear, zl1_clear],
        reference_slope=[list(HOLD_SLOPES), [RAMP_SLOPE, RAMP_SLOPE], [RAMP_SLOPE, RAMP_SLOPE]],
        delay_slope=float(delay_slope), hold_set=float(hold_set), hold_release=float(hold_release))


def strongarm_parameters(folder):
    """Offset at trim 0 and the step a code, from the first decision high on
    a ramp of 1 mV a cycle, taken halfway between the two last inputs."""
    trips = []
    for code in (0, 4):
        data = table(folder, f"model_trip_{code}.dat", ["time", "difference", "out"])
        time, out = data["time"], data["out"]
        rise = need(crossing(time, out, 0.5 * out.max(), True, 50e-9), f"StrongARM decision at trim {code}")
        edge = 12.6e-9 + 25e-9 * np.floor((rise - 12.6e-9) / 25e-9)
        now = np.interp(edge - 0.3e-9, time, data["difference"])
        before = np.interp(edge - 25.3e-9, time, data["difference"])
        trips.append(float(0.5 * (now + before)))
    step = (trips[1] - trips[0]) / 4
    if step <= 0:
        raise BenchError(f"trim +4 moves the StrongARM threshold by {4e3 * step:.2f} mV, not up")
    return dict(cmp_offset=trips[0], trim_step=step)


def noise_estimate():
    """The comparator noise that the offset bench sizes from .noise."""
    with open(os.path.join(ROOT, NOISE_DECK)) as handle:
        match = re.search(r"^\.param\s+noise_rms\s*=\s*([\d.]+)m\s*$", handle.read(), re.M)
    if not match:
        raise BenchError(f"{NOISE_DECK} states no noise_rms in mV")
    return float(match.group(1)) * 1e-3


# ------------------------------------------------------------------------------
# Warm-start load step
# ------------------------------------------------------------------------------

def balance_code(parameters):
    """The code whose array current at 0.8 V is nearest the load before the step."""
    unit = float(np.interp(TARGET_V, parameters.vout_grid, parameters.unit_current))
    codes = np.arange(1089)
    blocks = np.minimum(codes >> 6, 16)
    current = unit * (blocks * 64 * parameters.coarse_ratio + codes - 64 * blocks)
    return int(codes[np.argmin(np.abs(current - parameters.load_before))])


def step_scenario(code):
    return Scenario(stop=T_STEP + T_AFTER, step=T_STEP, enable=20e-9, load_on=T_CODE - 4e-9,
                    load_ramp=5e-9, vout_start=TARGET_V, preset=True, preset_code=code, preset_trim=0)


def transistor_step(folder, vdd, code):
    params = [(f"preset_bit_{bit}", (code >> bit) & 1) for bit in range(11)]
    params += [("t_step", f"{T_STEP:g}"), ("t_stop", f"{T_STEP + T_AFTER:g}")]
    text = run_deck(STEP_DECK, folder, params)
    data = table(folder, "model_step.dat", ["time", "vout", "locked"])
    time, vout = data["time"], data["vout"]
    if time[-1] < T_STEP + T_AFTER * 0.999:
        raise BenchError(f"the transistor step ended at {time[-1]:g} s")
    after = time >= T_STEP
    before = (time >= T_STEP - 1e-6) & (time < T_STEP)
    held = np.max(np.abs(vout[before] - TARGET_V)) <= BAND_V
    locked = measure.level_at(time, data["locked"], T_STEP, vdd / 2)
    warnings = len(re.findall(r"greater than specified by vmax", text))
    return TARGET_V - float(vout[after].min()), bool(held), bool(locked), warnings


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--blocks"]):
        print(f"model_bench: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 1
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise BenchError(f"{name} names no file")
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    compare = argv != ["--blocks"] and not sample
    figures = {}

    try:
        blocks = os.path.join(folder, "blocks")
        text = run_deck(VOUT_DECK, os.path.join(blocks, "vout"), [])
        found, extra = vout_parameters(os.path.join(blocks, "vout"), vdd, text)
        run_deck(CMP_DECK, os.path.join(blocks, "strongarm"), [])
        found.update(strongarm_parameters(os.path.join(blocks, "strongarm")))

        grid = found["vout_grid"]
        figures["fine_unit_ua"] = 1e6 * extra["unit_08"]
        figures["fine_unit_sigma_pct"] = 100 * extra["unit_sigma"]
        figures["coarse_ratio"] = found["coarse_ratio"]
        for g in range(2):
            figures[f"group{g + 1}_dc_ma"] = 1e3 * float(np.interp(0.70, grid, found["group_current"][g]))
        for k, name in enumerate(("zh", "zl", "zl1")):
            figures[f"{name}_set_mv"] = 1e3 * found["zone_set"][k]
            figures[f"{name}_clear_mv"] = 1e3 * found["zone_clear"][k]
        figures["cout_pf"] = 1e12 * found["capacitance"]
        figures["load_before_ma"] = 1e3 * found["load_before"]
        figures["load_after_ma"] = 1e3 * found["load_after"]
        figures["cmp_offset_mv"] = 1e3 * found["cmp_offset"]
        figures["trim_step_mv"] = 1e3 * found["trim_step"]

        if not sample:
            run_deck(RAMP_DECK, os.path.join(blocks, "ramp"), [])
            found.update(ramp_parameters(os.path.join(blocks, "ramp"), vdd, found, extra))
            found["cmp_noise"] = noise_estimate()
            parameters = Parameters.from_dict(dict(corner=corner, **found))
            parameters.save(os.path.join(folder, "model_parameters.json"))
            for k, name in enumerate(("zh", "zl", "zl1")):
                figures[f"{name}_set_delay_ns"] = 1e9 * parameters.set_delay[k]
                figures[f"{name}_clear_delay_ns"] = 1e9 * parameters.clear_delay[k]
            figures["hold_set_ns"] = 1e9 * parameters.hold_set
            figures["hold_release_ns"] = 1e9 * parameters.hold_release
        else:
            with open(os.path.join(folder, "model_sample.json"), "w") as handle:
                json.dump(figures, handle, indent=1)

        if compare:
            code = balance_code(parameters)
            figures["preset_code"] = code
            trace = Regulator(parameters, step_scenario(code)).run()
            if trace.undershoot is None:
                raise BenchError("the model run ended before the step")
            undershoot, held, locked, warnings = transistor_step(os.path.join(folder, "step"), vdd, code)
            figures["transistor_held"] = int(held)
            figures["transistor_locked"] = int(locked)
            figures["model_held"] = int(trace.held)
            figures["vmax_warnings"] = warnings
            figures["model_undershoot_mv"] = 1e3 * trace.undershoot
            figures["transistor_undershoot_mv"] = 1e3 * undershoot
            if undershoot <= 0:
                raise BenchError(f"the transistor run shows no undershoot ({1e3 * undershoot:.2f} mV)")
            figures["undershoot_error_pct"] = 100 * abs(trace.undershoot - undershoot) / undershoot
    except (BenchError, ModelError, OSError) as error:
        measure.print_figures(figures)
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
