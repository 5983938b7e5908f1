# ------------------------------------------------------------------------------
# measure.py            Regulator figures from transient waveforms
# ------------------------------------------------------------------------------
"""Figures of the regulate, warm_start, load_step, load_release and quiescent benches.

Each bench writes its waveforms with ngspice's ``wrdata`` (``wr_singlescale``
and ``wr_vecnames`` set) into its run folder, and this module prints the
figures as ``name = number`` lines. A figure that the waveform can't give is
not printed, and a missing or garbled file ends the run with an error.
"""

import argparse
import os
import sys

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

TARGET_V = 0.800
BAND_V = 0.015


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_columns(path, required, error=None, kind="waveform"):
    """Columns of a wrdata file by lower-case name, every required one present."""
    error = error or MeasureError
    if not os.path.isfile(path):
        raise error(f"no {kind} file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise error(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise error(f"{path}:{number}: not a number in '{line.strip()}'")
    if not header:
        raise error(f"{path}: empty file")
    if len(rows) < 2:
        raise error(f"{path}: fewer than two samples")
    data = np.array(rows)
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in required:
        if name.lower() not in table:
            raise error(f"{path}: no column {name} (has {', '.join(header)})")
    return table


def load_table(path, required):
    table = read_columns(path, ["time"] + list(required))
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return table


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def window(time, value, start, stop):
    if start >= stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def mean(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(trapezoid(v, t) / (stop - start))


def extremes(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(v.min()), float(v.max())


def steady(time, vout, start, stop):
    """Mean, error, ripple and peak error of VOUT over the window, in mV."""
    average = mean(time, vout, start, stop)
    low, high = extremes(time, vout, start, stop)
    return {"vout_mean_mv": 1e3 * average,
            "vout_error_mv": 1e3 * abs(average - TARGET_V),
            "ripple_mv": 1e3 * (high - low),
            "peak_error_mv": 1e3 * max(abs(high - TARGET_V), abs(low - TARGET_V))}


def settle_time(time, value, start, target=TARGET_V, band=BAND_V):
    """Time from start until value last enters target +- band, None if it ends outside."""
    after = time >= start
    t, v = time[after], value[after]
    if len(t) == 0:
        raise MeasureError(f"no samples after {start:g} s")
    outside = np.abs(v - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1] - start)


def rising_edges(time, value, threshold, start, stop):
    t, v = window(time, value, start, stop)
    high = v > threshold
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def level_at(time, value, when, threshold):
    return bool(np.interp(when, time, value) > threshold)


def signed_trim(bits):
    """Sign-magnitude trim word, bits[0] the sign, then magnitude MSB first."""
    sign, magnitude = bits[0], bits[1:]
    value = 0
    for bit in magnitude:
        value = 2 * value + int(bit)
    return -value if sign else value


def code_series(table, prefix, logic, width=11):
    """Binary word from columns PREFIX10 to PREFIX0, one value per sample."""
    value = np.zeros(len(table["time"]), dtype=int)
    for bit in range(width):
        value += (table[f"{prefix}{bit}"] > logic).astype(int) << bit
    return value


def first_crossing(time, value, threshold, after, rising=True):
    """Time of the first sample after a given time on the far side of threshold, None if none."""
    later = time > after
    side = value[later] > threshold if rising else value[later] < threshold
    if not side.any():
        return None
    return float(time[later][np.argmax(side)])


def high_since(time, value, threshold, when):
    """How long value has been above threshold without a break at a given time, 0 if it is low."""
    before = time <= when
    t, high = time[before], value[before] > threshold
    if len(t) == 0 or not level_at(time, value, when, threshold):
        return 0.0
    low = np.nonzero(~high)[0]
    if len(low) == 0:
        return float(when - t[0])
    return float(when - t[min(low[-1] + 1, len(t) - 1)])


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def regulate(table, vdd, enable, start, stop):
    time, vout = table["time"], table["vout"]
    logic = vdd / 2
    figures = {}

    locked = level_at(time, table["locked"], stop, logic)
    figures["locked"] = int(locked)
    figures.update(steady(time, vout, start, stop))

    settled = settle_time(time, vout, enable)
    if settled is not None:
        figures["settle_us"] = 1e6 * settled

    # a count taken while unlocked would pass on ignored flags, so it is -1
    if locked:
        figures["zone_events"] = sum(rising_edges(time, table[name], logic, start, stop)
                                     for name in ("zh", "zl", "zl1"))
    else:
        figures["zone_events"] = -1

    cal = table["cal"]
    calibrating = (time > enable) & (cal > logic)
    if calibrating.any():
        cal_start, cal_stop = time[calibrating][0], time[calibrating][-1]
        settle = min(0.5e-6, (cal_stop - cal_start) / 2)
        if cal_stop - cal_start > 2 * settle and settle > 0:
            figures["vt_cal_mv"] = 1e3 * mean(time, table["vt"], cal_start + settle, cal_stop)

    figures["load_ma"] = 1e3 * mean(time, table["iload"], start, stop)

    bits = [level_at(time, table[f"trim{bit}"], stop, logic) for bit in (4, 3, 2, 1, 0)]
    figures["trim_code"] = signed_trim(bits)
    return figures


def warm_start(table, vdd, enable, start, stop):
    time, vout = table["time"], table["vout"]
    logic = vdd / 2
    figures = {}

    if not level_at(time, table["preset"], enable, logic):
        raise MeasureError("PRESET is low when EN rises, so the run is no warm start")
    stored = code_series(table, "preset", logic)
    figures["preset_code"] = int(stored[np.searchsorted(time, enable)])

    # CAL is skipped, so it falls with ZEN when the bias cycles end. The code
    # bits leave the controller with ZEN and are read once their edges are over.
    code = code_series(table, "code", logic)
    cal_end = first_crossing(time, table["cal"], logic, enable, rising=False)
    if cal_end is not None:
        figures["cal_us"] = 1e6 * (cal_end - enable)
    zen_rise = first_crossing(time, table["zen"], logic, enable)
    if zen_rise is not None:
        figures["zen_us"] = 1e6 * (zen_rise - enable)
        read = zen_rise + 5e-9
        figures["start_code"] = int(code[np.searchsorted(time, read)])
        figures["zone_at_zen"] = int(any(level_at(time, table[name], read, logic)
                                         for name in ("zh", "zl", "zl1")))
        later = time > read
        moved = later & (code != figures["start_code"])
        if moved.any():
            figures["first_move_us"] = 1e6 * (time[np.argmax(moved)] - enable)
        figures["peak_mv"] = 1e3 * (vout[later].max() - TARGET_V)

    locked = level_at(time, table["locked"], stop, logic)
    figures["locked"] = int(locked)
    lock_rise = first_crossing(time, table["locked"], logic, enable)
    if lock_rise is not None:
        figures["locked_us"] = 1e6 * (lock_rise - enable)
    figures["end_code"] = int(code[-1])

    settled = settle_time(time, vout, enable)
    if settled is not None:
        figures["settle_us"] = 1e6 * settled

    figures.update(steady(time, vout, start, stop))
    if locked:
        figures["zone_events"] = sum(rising_edges(time, table[name], logic, start, stop)
                                     for name in ("zh", "zl", "zl1"))
    else:
        figures["zone_events"] = -1
    figures["load_ma"] = 1e3 * mean(time, table["iload"], start, stop)

    bits = [level_at(time, table[f"trim{bit}"], stop, logic) for bit in (4, 3, 2, 1, 0)]
    figures["trim_code"] = signed_trim(bits)
    return figures


def step_response(table, vdd, step, before, stop, prefix="", locked_for=0.0):
    """Figures around a load change at time step, judged before it and in the last microsecond."""
    time, vout = table["time"], table["vout"]
    logic = vdd / 2
    figures = {}

    # a warm start reaches the step soon after its lock, so the lock is timed
    locked_time = high_since(time, table["locked"], logic, step)
    locked = locked_time > 0 and locked_time >= locked_for
    low_before, high_before = extremes(time, vout, before, step)
    held = max(abs(low_before - TARGET_V), abs(high_before - TARGET_V)) <= BAND_V
    low_after, high_after = extremes(time, vout, step, stop)
    low_end, high_end = extremes(time, vout, stop - 1e-6, stop)
    recovered = max(abs(low_end - TARGET_V), abs(high_end - TARGET_V)) <= BAND_V

    figures[prefix + "locked_us"] = 1e6 * locked_time
    figures[prefix + "regulated"] = int(locked and held and recovered)
    figures[prefix + "undershoot_mv"] = 1e3 * (TARGET_V - low_after)
    figures[prefix + "peak_after_mv"] = 1e3 * (high_after - TARGET_V)
    settled = settle_time(time, vout, step)
    if settled is not None:
        figures[prefix + "recovery_us"] = 1e6 * settled
    return figures


def quiescent(table, vdd, start, stop, gates=True):
    """Currents over a window of TRACK, with the logic on its own supply source.

    IQ is printed only where VOUT stays within the settling band over the
    whole window and LOCKED is high at its end, because a current taken while
    the loop still moves is no quiescent current. With the controller in
    d_cosim (gates false) the logic draws nothing, so neither logic_ua nor
    iq_ua is printed.
    """
    time = table["time"]
    logic = vdd / 2
    total = table["ivin"] + table["ivref"] + table["iibias"] - table["iload"]
    supply = mean(time, total, start, stop)
    logic_current = mean(time, table["ilogic"], start, stop)
    figures = {"analog_ua": 1e6 * (supply - logic_current)}
    if gates:
        figures["logic_ua"] = 1e6 * logic_current

    low, high = extremes(time, table["vout"], start, stop)
    figures["vout_mean_mv"] = 1e3 * mean(time, table["vout"], start, stop)
    figures["peak_error_mv"] = 1e3 * max(abs(high - TARGET_V), abs(low - TARGET_V))

    inside = (time >= start) & (time <= stop)
    code = code_series(table, "code", logic)[inside]
    figures["code_min"] = int(code.min())
    figures["code_max"] = int(code.max())
    figures["locked"] = int(level_at(time, table["locked"], stop, logic))

    settled = max(abs(low - TARGET_V), abs(high - TARGET_V)) <= BAND_V
    if gates and settled and figures["locked"]:
        figures["iq_ua"] = 1e6 * supply
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


REQUIRED = {
    "regulate": ["vout", "locked", "cal", "vt", "zh", "zl", "zl1", "iload"] + [f"trim{bit}" for bit in range(5)],
    "warm_start": (["vout", "locked", "cal", "zen", "zh", "zl", "zl1", "iload", "preset"]
                   + [f"code{bit}" for bit in range(11)] + [f"preset{bit}" for bit in range(11)]
                   + [f"trim{bit}" for bit in range(5)]),
    "load_step": ["vout", "locked"],
    "load_release": ["vout", "locked"],
    "quiescent": (["ivin", "ivref", "iibias", "iload", "ilogic", "vout", "locked"]
                  + [f"code{bit}" for bit in range(11)]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="railkeep.measure")
    parser.add_argument("bench", choices=sorted(REQUIRED))
    parser.add_argument("--data", help="waveform file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--enable-us", type=float, default=0.1)
    parser.add_argument("--step-us", type=float, default=8.0)
    parser.add_argument("--start-us", type=float, default=7.0)
    parser.add_argument("--stop-us", type=float, default=8.0)
    parser.add_argument("--logic", choices=["gates", "rtl"], default="gates",
                        help="controller view in the quiescent run (rtl draws no current)")
    parser.add_argument("--locked-us", type=float, default=0.0,
                        help="time LOCKED must have held before the step")
    args = parser.parse_args(argv)

    try:
        path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.bench + ".dat")
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        table = load_table(path, REQUIRED[args.bench])
        start, stop, step = 1e-6 * args.start_us, 1e-6 * args.stop_us, 1e-6 * args.step_us
        locked_for = 1e-6 * args.locked_us
        if args.bench == "regulate":
            figures = regulate(table, vdd, 1e-6 * args.enable_us, start, stop)
        elif args.bench == "warm_start":
            figures = warm_start(table, vdd, 1e-6 * args.enable_us, start, stop)
        elif args.bench == "load_step":
            figures = step_response(table, vdd, step, start, stop, locked_for=locked_for)
        elif args.bench == "load_release":
            figures = step_response(table, vdd, step, start, stop, prefix="release_", locked_for=locked_for)
        else:
            figures = quiescent(table, vdd, start, stop, gates=args.logic == "gates")
    except (MeasureError, KeyError, ValueError) as error:
        print(f"railkeep.measure: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
