# ------------------------------------------------------------------------------
# model.py              Event-driven model of the regulator
# ------------------------------------------------------------------------------
"""Event-driven model of elm-railkeep: VOUT on C_OUT, fed by the array, the
two comp groups and HOLD, and drained by the load.

    C dV/dt = I_array(code, V) + G1(V) r1(t) + G2(V) r2(t) - I_load(t) h(V)

Between events VOUT is integrated in steps of at most 2 mV. The events are
the clock edges (StrongARM decision on the falling edge, controller on the
rising edge), the zone comparator crossings and their delayed flags, HOLD,
the comp group switching and the load breakpoints. Every parameter comes
from the block decks of the model bench at one corner (Parameters).
"""

import argparse
import heapq
import json
import math
import os
import re
import sys
from dataclasses import MISSING, asdict, dataclass, field

import numpy as np

from railkeep.controller import Controller, CODE_MAX, trim_value

TARGET_V = 0.800
BAND_V = 0.015
PERIOD = 25e-9
RISE_EDGE = 12.6e-9
FALL_EDGE = 25.1e-9
OUTPUT_DELAY = 1.7e-9
DV_MAX = 2e-3
DT_MAX = 12.5e-9
DT_ACTIVE = 0.25e-9
SLOPE_FLOOR = 0.5e6
ZH, ZL, ZL1 = range(3)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    corner: str
    vin: float                    # V
    capacitance: float            # F, everything on VOUT
    vt: float                     # V, StrongARM reference tap
    vout_grid: list               # V, grid of the current tables
    unit_current: list            # A, one fine unit
    array_leakage: list           # A, every unit off
    coarse_ratio: float           # coarse unit over 64 fine units
    group_current: list           # A, groups 1 and 2 held on, two tables
    response_time: list           # s, grid of the group responses
    group_on: list                # groups 1 and 2 after the flag rises, share of G(V)
    group_off: list               # groups 1 and 2 after the flag falls, share of G(V)
    load_ratio: list              # sink current over its value at 0.8 V
    load_before: float            # A at 0.8 V
    load_after: float             # A at 0.8 V
    load_time: list               # s from the start of the 20 ns edge
    load_shape: list              # share of the step
    zone_set: list                # V, ZH rising, ZL and ZL1 falling
    zone_clear: list              # V, ZH falling, ZL and ZL1 rising
    set_delay: list               # s, crossing to flag at the reference slope
    clear_delay: list             # s
    reference_slope: list         # V/s, set and clear ramps of each comparator
    delay_slope: float            # s sqrt(V/s), delay growth with 1/sqrt(slope)
    hold_set: float               # s, ZH flag to the array off
    hold_release: float           # s, ZH flag falling to the array on
    cmp_offset: float = 0.0       # V
    cmp_noise: float = 0.0        # V rms a decision
    trim_step: float = 3e-3       # V a trim code
    supply_resistance: float = 1.0
    unit_sigma: float = 0.0       # share, one unit's current
    zone_sigma: float = 0.0       # V, ZL and ZL1 thresholds
    zh_sigma: float = 0.0         # V, ZH threshold
    group_sigma: float = 0.0      # share, one group's current
    cmp_sigma: float = 0.0        # V, StrongARM offset before trim

    @classmethod
    def from_dict(cls, data):
        names = {f.name for f in cls.__dataclass_fields__.values()}
        required = {f.name for f in cls.__dataclass_fields__.values()
                    if f.default is MISSING and f.default_factory is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(unknown)}")
        parameters = cls(**data)
        parameters.check()
        return parameters

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ModelError(f"no parameter file {path}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})")
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter object")
        return cls.from_dict(data)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    def check(self):
        def positive(name, value):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"parameter {name} must be a positive number, not {value!r}")

        def table(name, value, length=None):
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is not a table of numbers")
            if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
                raise ModelError(f"parameter {name} is not a table of finite numbers")
            if length is not None and len(array) != length:
                raise ModelError(f"parameter {name} has {len(array)} values, its grid {length}")
            return array

        for name in ("vin", "capacitance", "vt", "coarse_ratio", "load_before", "load_after",
                     "hold_set", "hold_release", "trim_step"):
            positive(name, getattr(self, name))
        grid = table("vout_grid", self.vout_grid)
        if np.any(np.diff(grid) <= 0):
            raise ModelError("parameter vout_grid must rise")
        spacing = np.diff(grid)
        if np.ptp(spacing) > 1e-9:
            raise ModelError("parameter vout_grid must be evenly spaced")
        for name in ("unit_current", "array_leakage", "load_ratio"):
            table(name, getattr(self, name), len(grid))
        if len(self.group_current) != 2:
            raise ModelError("parameter group_current needs two tables")
        for index in range(2):
            table(f"group_current[{index}]", self.group_current[index], len(grid))
        times = table("response_time", self.response_time)
        if np.any(np.diff(times) <= 0):
            raise ModelError("parameter response_time must rise")
        for name in ("group_on", "group_off"):
            tables = getattr(self, name)
            if len(tables) != 2:
                raise ModelError(f"parameter {name} needs two tables")
            for index in range(2):
                table(f"{name}[{index}]", tables[index], len(times))
        load_time = table("load_time", self.load_time)
        table("load_shape", self.load_shape, len(load_time))
        for name in ("zone_set", "zone_clear", "set_delay", "clear_delay"):
            values = table(name, getattr(self, name), 3)
            if name.endswith("delay") and np.any(values <= 0):
                raise ModelError(f"parameter {name} must be positive")
        if len(self.reference_slope) != 3 or any(len(pair) != 2 for pair in self.reference_slope):
            raise ModelError("parameter reference_slope needs a set and a clear slope a comparator")
        for pair in self.reference_slope:
            for slope in pair:
                positive("reference_slope", slope)
        if not (self.zone_set[ZH] > self.zone_clear[ZH] and self.zone_set[ZL] < self.zone_clear[ZL]
                and self.zone_set[ZL1] < self.zone_clear[ZL1]):
            raise ModelError("zone thresholds must clear on the far side of where they set")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Grid:
    """Linear interpolation on an evenly spaced grid, held at both ends."""

    def __init__(self, start, spacing, values):
        self.start = float(start)
        self.spacing = float(spacing)
        self.values = [float(value) for value in values]
        self.last = len(self.values) - 1

    def __call__(self, x):
        position = (x - self.start) / self.spacing
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[self.last]
        index = int(position)
        share = position - index
        return self.values[index] + share * (self.values[index + 1] - self.values[index])


def grid_of(times, values, spacing):
    start, stop = times[0], times[-1]
    count = int(round((stop - start) / spacing)) + 1
    uniform = np.linspace(start, start + (count - 1) * spacing, count)
    return Grid(start, spacing, np.interp(uniform, times, values)), start + (count - 1) * spacing


# ------------------------------------------------------------------------------
# Mismatch sample
# ------------------------------------------------------------------------------

@dataclass
class Sample:
    fine: np.ndarray = field(default_factory=lambda: np.ones(64))
    coarse: np.ndarray = field(default_factory=lambda: np.ones(16))
    zone: np.ndarray = field(default_factory=lambda: np.zeros(3))
    group: np.ndarray = field(default_factory=lambda: np.ones(2))
    cmp_offset: float = 0.0
    noise_seed: int = 1

    @classmethod
    def draw(cls, parameters, generator):
        return cls(fine=1 + parameters.unit_sigma * generator.standard_normal(64),
                   coarse=1 + parameters.unit_sigma * generator.standard_normal(16),
                   zone=np.array([parameters.zh_sigma, parameters.zone_sigma, parameters.zone_sigma])
                   * generator.standard_normal(3),
                   group=1 + parameters.group_sigma * generator.standard_normal(2),
                   cmp_offset=parameters.cmp_sigma * generator.standard_normal(),
                   noise_seed=int(generator.integers(1 << 31)))


# ------------------------------------------------------------------------------
# Scenario
# ------------------------------------------------------------------------------

@dataclass
class Scenario:
    """EN rises at enable, the load is load_before from load_on (ramped over
    load_ramp) and steps to load_after at step, along the sink's 20 ns edge."""
    stop: float
    step: float
    enable: float = 20e-9
    load_on: float = 0.0
    load_ramp: float = 0.0
    vout_start: float = 0.0
    preset: bool = False
    preset_code: int = 0
    preset_trim: int = 0


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

class Regulator:

    def __init__(self, parameters, scenario, sample=None):
        self.p = parameters
        self.scenario = scenario
        self.sample = sample or Sample()
        p = parameters
        grid = p.vout_grid
        spacing = (grid[-1] - grid[0]) / (len(grid) - 1)
        self.unit = Grid(grid[0], spacing, p.unit_current)
        self.leakage = Grid(grid[0], spacing, p.array_leakage)
        self.load_ratio = Grid(grid[0], spacing, p.load_ratio)
        self.groups = [Grid(grid[0], spacing, np.asarray(p.group_current[g]) * self.sample.group[g])
                       for g in range(2)]
        step = float(np.min(np.diff(p.response_time)))
        self.on = []
        self.off = []
        for g in range(2):
            table, self.response_end = grid_of(p.response_time, p.group_on[g], step)
            self.on.append(table)
            table, _ = grid_of(p.response_time, p.group_off[g], step)
            self.off.append(table)
        self.load_shape, self.load_end = grid_of(p.load_time, p.load_shape, float(np.min(np.diff(p.load_time))))
        self.rng = np.random.default_rng(self.sample.noise_seed)

        # cumulative weights of the thermometer code
        self.fine_sum = np.concatenate(([0.0], np.cumsum(self.sample.fine)))
        self.coarse_sum = np.concatenate(([0.0], np.cumsum(self.sample.coarse))) * 64 * p.coarse_ratio

        self.set_level = [p.zone_set[k] + self.sample.zone[k] for k in range(3)]
        self.clear_level = [p.zone_clear[k] + self.sample.zone[k] for k in range(3)]

    # --------------------------------------------------------------------------
    # Currents
    # --------------------------------------------------------------------------

    def weight(self, code):
        blocks = min(code >> 6, 16)
        return self.coarse_sum[blocks] + self.fine_sum[code - 64 * blocks]

    def group_share(self, g, t):
        start = self.group_switch[g]
        if start is None:
            return 0.0
        age = t - start
        if self.group_fired[g]:
            share = self.on[g](age)
            return self.group_from[g] + share * (1 - self.group_from[g])
        return self.group_from[g] * self.off[g](age)

    def load(self, t, v):
        s = self.scenario
        if t < s.load_on:
            level = 0.0
        elif t < s.load_on + s.load_ramp:
            level = self.p.load_before * (t - s.load_on) / s.load_ramp
        elif t < s.step:
            level = self.p.load_before
        else:
            level = self.p.load_before + (self.p.load_after - self.p.load_before) * self.load_shape(t - s.step)
        return level * self.load_ratio(v)

    def current(self, v, t):
        total = self.leakage(v)
        if not self.holding:
            total += self.array_weight * self.unit(v)
        for g in range(2):
            if self.group_switch[g] is not None:
                total += self.groups[g](v) * self.group_share(g, t)
        return total - self.load(t, v)

    def active(self, t):
        """True while a group response or the load edge is still moving."""
        s = self.scenario
        if s.step <= t < s.step + self.load_end or s.load_on <= t < s.load_on + s.load_ramp:
            return True
        return any(self.group_switch[g] is not None and t - self.group_switch[g] < self.response_end
                   for g in range(2))

    # --------------------------------------------------------------------------
    # Zone comparators
    # --------------------------------------------------------------------------

    def watched(self, k):
        return self.clear_level[k] if self.raw[k] else self.set_level[k]

    def crossed(self, k, v):
        level = self.watched(k)
        if k == ZH:
            return v <= level if self.raw[k] else v >= level
        return v >= level if self.raw[k] else v <= level

    def flag_delay(self, k, slope, setting):
        p = self.p
        reference = p.reference_slope[k][0 if setting else 1]
        base = p.set_delay[k] if setting else p.clear_delay[k]
        slope = max(abs(slope), SLOPE_FLOOR)
        return max(base + p.delay_slope * (1 / math.sqrt(slope) - 1 / math.sqrt(reference)), 0.2e-9)

    # --------------------------------------------------------------------------
    # Run
    # --------------------------------------------------------------------------

    def run(self, keep=False):
        p, s = self.p, self.scenario
        self.controller = Controller(s.preset, s.preset_code, s.preset_trim)
        self.array_weight = 0.0
        self.holding = False
        self.zen = self.hen = False
        self.cal = True
        self.trim = 0
        # comparators settled at the starting VOUT
        start = s.vout_start
        self.raw = [start >= self.set_level[ZH], start <= self.set_level[ZL], start <= self.set_level[ZL1]]
        self.flag = list(self.raw)
        self.latch = [False] * 3
        self.last_flag_time = [0.0] * 3
        self.group_switch = [None, None]
        self.group_fired = [False, False]
        self.group_from = [0.0, 0.0]
        self.hold_request = False
        self.last_hold_time = 0.0
        self.cmp = False

        events = []
        order = 0

        def schedule(time, kind, *data):
            nonlocal order
            order += 1
            heapq.heappush(events, (time, order, kind, data))

        edge = 0
        next_rise = RISE_EDGE
        next_fall = FALL_EDGE
        t, v = 0.0, s.vout_start
        times, values = [t], [v]
        undershoot_low = None
        held_low, held_high = math.inf, -math.inf
        lock_time = None
        codes = []

        while t < s.stop:
            upcoming = min(next_rise, next_fall, events[0][0] if events else math.inf, s.stop)
            if s.load_on > t:
                upcoming = min(upcoming, s.load_on)
            if s.step > t:
                upcoming = min(upcoming, s.step)

            # integrate towards the next event, cut at a comparator crossing
            while t < upcoming:
                dt = min(upcoming - t, DT_ACTIVE if self.active(t) else DT_MAX)
                slope = self.current(v, t) / p.capacitance
                if abs(slope) * dt > DV_MAX:
                    dt = max(DV_MAX / abs(slope), 1e-13)
                predicted = v + slope * dt
                slope_end = self.current(predicted, t + dt) / p.capacitance
                new = v + 0.5 * (slope + slope_end) * dt
                crossing = None
                for k in range(3):
                    if self.crossed(k, new) and not self.crossed(k, v):
                        level = self.watched(k)
                        share = (level - v) / (new - v) if new != v else 1.0
                        if crossing is None or share < crossing[1]:
                            crossing = (k, min(max(share, 0.0), 1.0))

                # a crossing ends the step exactly on its threshold
                if crossing is not None:
                    dt *= crossing[1]
                    new = self.watched(crossing[0])
                t += dt
                v = new
                if t >= s.step:
                    undershoot_low = v if undershoot_low is None else min(undershoot_low, v)
                elif t >= s.step - 1e-6:
                    held_low, held_high = min(held_low, v), max(held_high, v)
                if keep:
                    times.append(t)
                    values.append(v)
                for k in range(3):
                    if self.crossed(k, v):
                        self.raw[k] = not self.raw[k]
                        setting = self.raw[k]
                        when = t + self.flag_delay(k, 0.5 * (slope + slope_end), setting)
                        when = max(when, self.last_flag_time[k])
                        self.last_flag_time[k] = when
                        schedule(when, "flag", k, setting)
                        upcoming = min(upcoming, when)

            if t >= s.stop:
                break

            # events due now
            if events and events[0][0] <= t:
                _, _, kind, data = heapq.heappop(events)
                if kind == "flag":
                    k, level = data
                    self.flag[k] = level
                    if level:
                        self.latch[k] = True
                    self.update_drivers(t, schedule)
                elif kind == "hold":
                    self.holding = data[0]
                elif kind == "outputs":
                    code, trim, cal, zen, hen = data
                    self.array_weight = self.weight(code)
                    self.trim, self.cal = trim, cal
                    if (zen, hen) != (self.zen, self.hen):
                        self.zen, self.hen = zen, hen
                        self.update_drivers(t, schedule)
                continue

            if t >= next_fall - 1e-15:
                # StrongARM decision, read by the controller at the next rise
                noise = p.cmp_noise * self.rng.standard_normal() if p.cmp_noise else 0.0
                sense = 0.0 if self.cal else v - p.vt
                threshold = p.cmp_offset + self.sample.cmp_offset + p.trim_step * trim_value(self.trim)
                self.cmp = sense - threshold + noise > 0
                next_fall += PERIOD
                continue

            if t >= next_rise - 1e-15:
                enable = t > s.enable
                latch = [self.latch[k] or self.flag[k] for k in range(3)]
                c = self.controller
                c.clock(enable, self.cmp, latch, self.flag)
                self.latch = list(self.flag)
                schedule(t + OUTPUT_DELAY, "outputs", c.code, c.trim, c.cal, c.zen, c.hen)
                if c.locked and lock_time is None:
                    lock_time = t
                codes.append(c.code)
                edge += 1
                next_rise += PERIOD

        trace = Trace(
            time=np.array(times), vout=np.array(values), lock_time=lock_time,
            undershoot=None if undershoot_low is None else TARGET_V - undershoot_low,
            held=bool(held_high - held_low >= 0 and max(abs(held_high - TARGET_V), abs(held_low - TARGET_V)) <= BAND_V),
            code=codes[-1] if codes else 0)
        return trace

    def update_drivers(self, t, schedule):
        """Comp groups follow their flags while ZEN is high, HOLD follows ZH
        while HEN is high, each after its own measured delay."""
        for g, k in ((0, ZL), (1, ZL1)):
            fire = self.zen and self.flag[k]
            if fire != self.group_fired[g]:
                share = self.group_share(g, t)
                self.group_from[g] = share
                self.group_fired[g] = fire
                self.group_switch[g] = t
        request = self.hen and self.flag[ZH]
        if request != self.hold_request:
            self.hold_request = request
            when = t + (self.p.hold_set if request else self.p.hold_release)
            self.last_hold_time = max(when, self.last_hold_time)
            schedule(self.last_hold_time, "hold", request)


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    lock_time: float
    undershoot: float
    held: bool
    code: int


# ------------------------------------------------------------------------------
# Yield
# ------------------------------------------------------------------------------

YIELD_STEP = 8e-6
YIELD_STOP = 8.3e-6
DROOP_LIMITS = (180e-3, 120e-3)


def mismatch_sigmas(samples):
    """Sigmas of the model's mismatch from the model bench's mismatch samples:
    within a sample for the units, across samples for the rest. ZL and ZL1
    are one cell at nearly one input level, so their offsets are pooled, and
    so are the two groups' shares. ZH sits near VIN at 0.9 V and spreads far
    more, so it has its own."""
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples, at least 3 needed")
    try:
        unit = np.mean([s["fine_unit_sigma_pct"] for s in samples]) / 100
        zone = np.sqrt(np.mean([np.var([s[f"{name}_set_mv"] for s in samples], ddof=1)
                                for name in ("zl", "zl1")])) / 1e3
        high = np.std([s["zh_set_mv"] for s in samples], ddof=1) / 1e3
        group = np.sqrt(np.mean([np.var([s[f"group{g}_dc_ma"] for s in samples], ddof=1)
                                 / np.mean([s[f"group{g}_dc_ma"] for s in samples]) ** 2
                                 for g in (1, 2)]))
        cmp = np.std([s["cmp_offset_mv"] for s in samples], ddof=1) / 1e3
    except KeyError as error:
        raise ModelError(f"a mismatch sample lacks {error}")
    return dict(unit_sigma=float(unit), zone_sigma=float(zone), zh_sigma=float(high),
                group_sigma=float(group), cmp_sigma=float(cmp))


def run_yield(parameters, count, seed):
    """Whole sequences from enable with mismatch and noise, the 0.4 to 3 mA
    step at 8 us. Lock: LOCKED and VOUT within the band over the microsecond
    before the step. Droop: the undershoot against each limit."""
    generator = np.random.default_rng(seed)
    scenario = Scenario(stop=YIELD_STOP, step=YIELD_STEP, enable=0.1e-6)
    locked, undershoots = 0, []
    for _ in range(count):
        trace = Regulator(parameters, scenario, Sample.draw(parameters, generator)).run()
        if trace.lock_time is not None and trace.lock_time < YIELD_STEP and trace.held:
            locked += 1
        undershoots.append(trace.undershoot)
    undershoots = np.array(undershoots)
    result = dict(samples=count, lock_yield_pct=100 * locked / count, lock_failures=count - locked,
                  undershoot_mean_mv=1e3 * float(undershoots.mean()),
                  undershoot_sigma_mv=1e3 * float(undershoots.std(ddof=1)) if count > 1 else 0.0,
                  undershoot_max_mv=1e3 * float(undershoots.max()))
    for limit in DROOP_LIMITS:
        name = int(round(limit * 1e3))
        result[f"droop_yield_{name}_pct"] = 100 * float(np.mean(undershoots <= limit))
        result[f"droop_failures_{name}"] = int(np.sum(undershoots > limit))
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def bench_runs(folder, name):
    """Files of one name in the run folders of signoff sim, by run."""
    found = {}
    for run_folder, _, files in sorted(os.walk(folder)):
        if name in files:
            found[os.path.basename(run_folder)] = os.path.join(run_folder, name)
    return found


def command_yield(args):
    nominal = bench_runs(args.nominal, "model_parameters.json")
    mismatch = bench_runs(args.mismatch, "model_sample.json")
    if not nominal:
        raise ModelError(f"no model_parameters.json under {args.nominal}")
    for run, path in nominal.items():
        corner = run.split("_")[0]
        samples = []
        for sample_run, sample_path in mismatch.items():
            if sample_run.split("_")[0] == corner:
                with open(sample_path) as handle:
                    samples.append(json.load(handle))
        parameters = Parameters.load(path)
        for name, value in mismatch_sigmas(samples).items():
            setattr(parameters, name, value)
        if args.zone_sigma_mv is not None:
            parameters.zone_sigma = args.zone_sigma_mv * 1e-3
        result = run_yield(parameters, args.samples, args.seed)
        print(f"{corner}: VIN {parameters.vin:.2f} V, {len(samples)} mismatch samples, "
              f"unit {100 * parameters.unit_sigma:.2f} %, ZL and ZL1 {1e3 * parameters.zone_sigma:.2f} mV, "
              f"ZH {1e3 * parameters.zh_sigma:.2f} mV, "
              f"group {100 * parameters.group_sigma:.2f} %, StrongARM {1e3 * parameters.cmp_sigma:.2f} mV")
        for name, value in result.items():
            print(f"  {name} = {value:.6g}")


def command_compare(args):
    rows = []
    for run, path in bench_runs(args.folder, "command.log").items():
        with open(path) as handle:
            figures = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M))
        if "undershoot_error_pct" not in figures:
            raise ModelError(f"{path} holds no comparison (the bench failed)")
        rows.append((run, figures["model_undershoot_mv"], figures["transistor_undershoot_mv"],
                     figures["undershoot_error_pct"]))
    if not rows:
        raise ModelError(f"no model bench run under {args.folder}")
    print(f"{'run':24s} {'model mV':>10s} {'transistors mV':>15s} {'error %':>8s}")
    for run, model, transistors, error in rows:
        print(f"{run:24s} {float(model):10.2f} {float(transistors):15.2f} {float(error):8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="railkeep.model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("yield", help="lock and droop yield with mismatch")
    run.add_argument("--nominal", required=True, help="signoff sim folder of the model bench, no samples")
    run.add_argument("--mismatch", required=True, help="signoff sim folder of the model bench with samples")
    run.add_argument("--samples", type=int, default=2000)
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--zone-sigma-mv", type=float, default=None,
                     help="zone threshold sigma in place of the samples' own, for a sensitivity run")
    compare = commands.add_parser("compare", help="model and transistor undershoot side by side")
    compare.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "yield":
            command_yield(args)
        else:
            command_compare(args)
    except (ModelError, OSError, ValueError) as error:
        print(f"railkeep.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
