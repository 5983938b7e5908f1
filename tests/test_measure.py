# ------------------------------------------------------------------------------
# test_measure.py       Regulator figures on waveforms with known answers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from railkeep import measure

VDD = 1.2
US = 1e-6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def regulated_run(vout, locked=True, flags=None, trim=(0, 0, 1, 0, 1), cal_vt=0.8005):
    time = np.linspace(0, 8 * US, 16001)
    columns = {"time": time, "vout": vout(time)}
    columns["locked"] = np.where(time > 5 * US, VDD, 0.0) if locked else np.zeros_like(time)
    columns["iload"] = np.full_like(time, 3e-3)
    columns["cal"] = np.where((time > 0.1 * US) & (time < 2.8 * US), VDD, 0.0)
    columns["vt"] = np.where(columns["cal"] > 0, cal_vt, 0.7998)
    for name in ("zh", "zl", "zl1"):
        columns[name] = np.zeros_like(time)
    for name, pulses in (flags or {}).items():
        for start in pulses:
            columns[name][(time > start) & (time < start + 20e-9)] = VDD
    for bit, level in zip((4, 3, 2, 1, 0), trim):
        columns[f"trim{bit}"] = np.full_like(time, VDD * level)
    return columns


def settling_sine(offset, amplitude):
    def vout(time):
        start = np.clip(time / (3 * US), 0, 1)
        return 0.8 * start + offset * start + amplitude * np.sin(2 * np.pi * time / 0.1e-6)
    return vout


# ------------------------------------------------------------------------------
# regulate
# ------------------------------------------------------------------------------

def test_regulate_sine_figures(tmp_path):
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.004, 0.005)))
    table = measure.load_table(path, measure.REQUIRED["regulate"])
    figures = measure.regulate(table, VDD, 0.1 * US, 7 * US, 8 * US)
    assert figures["locked"] == 1
    assert figures["vout_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["vout_mean_mv"] == pytest.approx(804.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(10.0, abs=0.05)
    assert figures["peak_error_mv"] == pytest.approx(9.0, abs=0.05)
    assert figures["zone_events"] == 0
    assert figures["vt_cal_mv"] == pytest.approx(800.5, abs=0.01)
    assert figures["trim_code"] == 5


def test_regulate_error_sign_low_side(tmp_path):
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(-0.006, 0.002)))
    figures = measure.regulate(measure.load_table(path, []), VDD, 0.1 * US, 7 * US, 8 * US)
    assert figures["vout_error_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["vout_mean_mv"] == pytest.approx(794.0, abs=0.05)
    assert figures["peak_error_mv"] == pytest.approx(8.0, abs=0.05)


def test_regulate_settle_time(tmp_path):
    # ramps to 0.8 V at 3 us, so it enters the 15 mV band at 3 us * 785/800
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.0, 0.0)))
    figures = measure.regulate(measure.load_table(path, []), VDD, 0.1 * US, 7 * US, 8 * US)
    assert figures["settle_us"] == pytest.approx(3 * 785 / 800 - 0.1, abs=0.002)


def test_regulate_never_settles_prints_no_settle(tmp_path):
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.02, 0.0)))
    figures = measure.regulate(measure.load_table(path, []), VDD, 0.1 * US, 7 * US, 8 * US)
    assert "settle_us" not in figures
    assert figures["vout_error_mv"] == pytest.approx(20.0, abs=0.05)


def test_regulate_counts_zone_flags_in_window_only(tmp_path):
    flags = {"zl": [7.2 * US, 7.6 * US], "zh": [7.4 * US], "zl1": [6.0 * US]}
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.0, 0.001), flags=flags))
    figures = measure.regulate(measure.load_table(path, []), VDD, 0.1 * US, 7 * US, 8 * US)
    assert figures["zone_events"] == 3


def test_regulate_unlocked_fails_zone_events(tmp_path):
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.0, 0.001), locked=False))
    figures = measure.regulate(measure.load_table(path, []), VDD, 0.1 * US, 7 * US, 8 * US)
    assert figures["locked"] == 0
    assert figures["zone_events"] == -1


@pytest.mark.parametrize("bits, value", [((0, 0, 1, 0, 1), 5), ((1, 0, 1, 0, 1), -5),
                                         ((0, 1, 0, 1, 0), 10), ((1, 1, 1, 1, 1), -15),
                                         ((1, 0, 0, 0, 0), 0)])
def test_signed_trim(bits, value):
    assert measure.signed_trim(bits) == value


# ------------------------------------------------------------------------------
# warm start
# ------------------------------------------------------------------------------

def code_columns(columns, prefix, time, steps):
    """Bits PREFIX10 to PREFIX0 of a code that takes each (start, value) in steps."""
    code = np.zeros(len(time), dtype=int)
    for start, value in steps:
        code[time >= start] = value
    for bit in range(11):
        columns[f"{prefix}{bit}"] = VDD * ((code >> bit) & 1).astype(float)


def warm_run(preset=True, zen=True, locked_at=2.0 * US, offset=0.002, flag_end=0.7 * US):
    # VOUT ramps from 0.55 us to 0.8 V at 1.0 us, overshoots by 25 mV at
    # 1.2 us, then sits at the offset with a 3 mV sine
    time = np.linspace(0, 5 * US, 10001)
    vout = 0.8 * np.clip((time - 0.55 * US) / (0.45 * US), 0, 1)
    vout = np.where(time > 1.0 * US, 0.8 + offset + 0.003 * np.sin(2 * np.pi * time / 0.1e-6), vout)
    vout[(time > 1.2 * US) & (time < 1.25 * US)] = 0.825
    wake = 0.55 * US
    columns = {"time": time, "vout": vout}
    columns["preset"] = np.full_like(time, VDD if preset else 0.0)
    columns["cal"] = np.where((time > 0.1 * US) & (time < wake), VDD, 0.0)
    columns["zen"] = np.where(time > wake, VDD, 0.0) if zen else np.zeros_like(time)
    columns["hold"] = np.zeros_like(time)
    columns["locked"] = np.where(time > locked_at, VDD, 0.0)
    columns["zh"] = np.zeros_like(time)
    columns["zl"] = np.where((time > 0.1 * US) & (time < flag_end), VDD, 0.0)
    columns["zl1"] = np.zeros_like(time)
    columns["iload"] = np.full_like(time, 3.17e-3)
    for bit, level in zip((4, 3, 2, 1, 0), (1, 0, 0, 1, 1)):
        columns[f"trim{bit}"] = np.full_like(time, VDD * level)
    code_columns(columns, "preset", time, [(0.0, 111)])
    code_columns(columns, "code", time, [(wake, 111), (0.7 * US, 143), (1.5 * US, 141)])
    return columns


def test_warm_start_figures(tmp_path):
    path = write_table(tmp_path / "warm_start.dat", warm_run())
    table = measure.load_table(path, measure.REQUIRED["warm_start"])
    figures = measure.warm_start(table, VDD, 0.1 * US, 4 * US, 5 * US)
    assert figures["preset_code"] == 111
    assert figures["start_code"] == 111
    assert figures["end_code"] == 141
    assert figures["cal_us"] == pytest.approx(0.45, abs=0.001)
    assert figures["zen_us"] == pytest.approx(0.45, abs=0.001)
    assert figures["zone_at_zen"] == 1
    assert figures["first_move_us"] == pytest.approx(0.6, abs=0.001)
    assert figures["peak_mv"] == pytest.approx(25.0, abs=0.01)
    assert figures["locked"] == 1
    assert figures["locked_us"] == pytest.approx(1.9, abs=0.001)
    # the ramp enters the band at 0.55 + 0.45 * 785/800 us, and the 25 mV
    # overshoot leaves it until 1.25 us
    assert figures["settle_us"] == pytest.approx(1.15, abs=0.001)
    assert figures["vout_mean_mv"] == pytest.approx(802.0, abs=0.05)
    assert figures["vout_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["peak_error_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["zone_events"] == 0
    assert figures["load_ma"] == pytest.approx(3.17, abs=1e-6)
    assert figures["trim_code"] == -3


def test_warm_start_flag_clear_at_zen(tmp_path):
    path = write_table(tmp_path / "warm_start.dat", warm_run(flag_end=0.3 * US))
    figures = measure.warm_start(measure.load_table(path, []), VDD, 0.1 * US, 4 * US, 5 * US)
    assert figures["zone_at_zen"] == 0


def test_warm_start_error_below_target(tmp_path):
    path = write_table(tmp_path / "warm_start.dat", warm_run(offset=-0.007))
    figures = measure.warm_start(measure.load_table(path, []), VDD, 0.1 * US, 4 * US, 5 * US)
    assert figures["vout_error_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["peak_error_mv"] == pytest.approx(10.0, abs=0.05)


def test_warm_start_without_zen_prints_no_start(tmp_path):
    path = write_table(tmp_path / "warm_start.dat", warm_run(zen=False, locked_at=9 * US))
    figures = measure.warm_start(measure.load_table(path, []), VDD, 0.1 * US, 4 * US, 5 * US)
    for name in ("zen_us", "start_code", "first_move_us", "locked_us"):
        assert name not in figures
    assert figures["locked"] == 0
    assert figures["zone_events"] == -1


def test_warm_start_needs_preset(tmp_path):
    path = write_table(tmp_path / "warm_start.dat", warm_run(preset=False))
    with pytest.raises(measure.MeasureError, match="no warm start"):
        measure.warm_start(measure.load_table(path, []), VDD, 0.1 * US, 4 * US, 5 * US)


# ------------------------------------------------------------------------------
# load step
# ------------------------------------------------------------------------------

def step_run(dip, peak, dip_first=True, recover=True, locked_at=5 * US):
    time = np.linspace(0, 12 * US, 24001)
    vout = np.full_like(time, 0.801)
    first, second = (8.05 * US, 8.5 * US) if dip_first else (8.5 * US, 8.05 * US)
    vout[(time > first) & (time < first + 0.05 * US)] = 0.800 - dip
    vout[(time > second) & (time < second + 0.05 * US)] = 0.800 + peak
    if not recover:
        vout[time > 10 * US] = 0.780
    return {"time": time, "vout": vout, "locked": np.where(time > locked_at, VDD, 0.0)}


@pytest.mark.parametrize("dip_first", [True, False])
def test_step_response_both_orders(tmp_path, dip_first):
    path = write_table(tmp_path / "load_step.dat", step_run(0.090, 0.025, dip_first))
    figures = measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 12 * US)
    assert figures["regulated"] == 1
    assert figures["undershoot_mv"] == pytest.approx(90.0, abs=0.01)
    assert figures["peak_after_mv"] == pytest.approx(25.0, abs=0.01)
    # both excursions leave the 15 mV band, so the later one ends the recovery
    assert figures["recovery_us"] == pytest.approx(0.55, abs=0.002)


def test_step_response_unrecovered(tmp_path):
    path = write_table(tmp_path / "load_step.dat", step_run(0.060, 0.010, recover=False))
    figures = measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 12 * US)
    assert figures["regulated"] == 0
    assert "recovery_us" not in figures


@pytest.mark.parametrize("locked_at, regulated", [(7.5 * US, 0), (6.5 * US, 1)])
def test_step_response_lock_held_before_step(tmp_path, locked_at, regulated):
    path = write_table(tmp_path / "load_release.dat", step_run(0.020, 0.080, dip_first=False, locked_at=locked_at))
    figures = measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 12 * US,
                                    prefix="release_", locked_for=1 * US)
    assert figures["release_locked_us"] == pytest.approx((8 * US - locked_at) / US, abs=0.001)
    assert figures["release_regulated"] == regulated
    assert figures["release_peak_after_mv"] == pytest.approx(80.0, abs=0.01)


def test_step_response_lock_counts_from_last_rise(tmp_path):
    columns = step_run(0.060, 0.010, locked_at=2 * US)
    columns["locked"][(columns["time"] > 7.2 * US) & (columns["time"] < 7.3 * US)] = 0.0
    path = write_table(tmp_path / "load_step.dat", columns)
    figures = measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 12 * US, locked_for=1 * US)
    assert figures["locked_us"] == pytest.approx(0.7, abs=0.001)
    assert figures["regulated"] == 0


def test_step_response_unlocked_is_not_regulated(tmp_path):
    columns = step_run(0.060, 0.010)
    columns["locked"] = np.zeros_like(columns["time"])
    path = write_table(tmp_path / "load_step.dat", columns)
    figures = measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 12 * US)
    assert figures["regulated"] == 0


# ------------------------------------------------------------------------------
# quiescent
# ------------------------------------------------------------------------------

def quiescent_run(vout=0.8, code=6, ilogic=30e-6, locked_us=0.9):
    time = np.linspace(0, 2.1 * US, 2101)
    columns = {"time": time, "ivin": np.full_like(time, 190e-6), "ivref": np.full_like(time, 5e-6),
               "iibias": np.full_like(time, 5e-6), "iload": np.full_like(time, 100e-6),
               "ilogic": np.full_like(time, ilogic), "vout": np.full_like(time, 0.8),
               "locked": np.where(time > locked_us * US, VDD, 0.0)}
    columns["vout"] = vout(time) if callable(vout) else np.full_like(time, vout)
    codes = code(time) if callable(code) else np.full(len(time), code)
    for bit in range(11):
        columns[f"code{bit}"] = VDD * ((codes >> bit) & 1)
    return columns


def quiescent_figures(tmp_path, **kwargs):
    path = write_table(tmp_path / "quiescent.dat", quiescent_run(**kwargs))
    table = measure.load_table(path, measure.REQUIRED["quiescent"])
    return measure.quiescent(table, VDD, 1.1 * US, 2.1 * US)


def test_quiescent_splits_logic(tmp_path):
    figures = quiescent_figures(tmp_path)
    # 190 + 5 + 5 - 100 uA in all, 30 of them in the logic
    assert figures["iq_ua"] == pytest.approx(100.0, abs=1e-6)
    assert figures["logic_ua"] == pytest.approx(30.0, abs=1e-6)
    assert figures["analog_ua"] == pytest.approx(70.0, abs=1e-6)


def test_quiescent_window_only(tmp_path):
    # a burst before the window must not count
    def logic(time):
        return np.where(time < 1.0 * US, 500e-6, 30e-6)
    columns = quiescent_run()
    columns["ilogic"] = logic(columns["time"])
    columns["ivin"] = columns["ivin"] + columns["ilogic"] - 30e-6
    path = write_table(tmp_path / "quiescent.dat", columns)
    figures = measure.quiescent(measure.load_table(path, measure.REQUIRED["quiescent"]), VDD, 1.1 * US, 2.1 * US)
    assert figures["logic_ua"] == pytest.approx(30.0, abs=1e-3)
    assert figures["iq_ua"] == pytest.approx(100.0, abs=1e-3)


def test_quiescent_code_range(tmp_path):
    figures = quiescent_figures(tmp_path, code=lambda time: np.where(time > 1.5 * US, 7, 5))
    assert (figures["code_min"], figures["code_max"]) == (5, 7)


def test_quiescent_no_iq_off_target(tmp_path):
    # VOUT 20 mV high is outside the band, so the loop is not tracking yet
    figures = quiescent_figures(tmp_path, vout=0.82)
    assert "iq_ua" not in figures
    assert figures["logic_ua"] == pytest.approx(30.0, abs=1e-6)
    assert figures["vout_mean_mv"] == pytest.approx(820.0, abs=1e-6)


def test_quiescent_locked_late_in_window(tmp_path):
    # LOCKED may rise inside the window, since a warm start locks on its holds
    figures = quiescent_figures(tmp_path, locked_us=1.5)
    assert figures["locked"] == 1
    assert figures["iq_ua"] == pytest.approx(100.0, abs=1e-6)


def test_quiescent_no_iq_unlocked(tmp_path):
    # LOCKED still low at the window's end: the controller never settled in TRACK
    figures = quiescent_figures(tmp_path, locked_us=2.2)
    assert figures["locked"] == 0
    assert "iq_ua" not in figures
    assert figures["logic_ua"] == pytest.approx(30.0, abs=1e-6)


def test_quiescent_rtl_prints_no_logic_or_iq(tmp_path):
    # the controller in d_cosim draws nothing, so IQ would read low
    path = write_table(tmp_path / "quiescent.dat", quiescent_run(ilogic=0.0))
    table = measure.load_table(path, measure.REQUIRED["quiescent"])
    figures = measure.quiescent(table, VDD, 1.1 * US, 2.1 * US, gates=False)
    assert figures["analog_ua"] == pytest.approx(100.0, abs=1e-6)
    assert "iq_ua" not in figures and "logic_ua" not in figures


@pytest.mark.parametrize("column", ["ilogic", "locked"])
def test_quiescent_needs_column(tmp_path, column):
    columns = quiescent_run()
    del columns[column]
    path = write_table(tmp_path / "quiescent.dat", columns)
    with pytest.raises(measure.MeasureError, match=f"no column {column}"):
        measure.load_table(path, measure.REQUIRED["quiescent"])


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.load_table(tmp_path / "absent.dat", [])


def test_missing_column(tmp_path):
    path = write_table(tmp_path / "x.dat", {"time": np.arange(3.0), "vout": np.zeros(3)})
    with pytest.raises(measure.MeasureError, match="no column locked"):
        measure.load_table(path, ["vout", "locked"])


def test_garbled_line(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time vout\n0 0.8\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load_table(path, [])


def test_short_line(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time vout\n0 0.8\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.load_table(path, [])


def test_window_outside_run(tmp_path):
    path = write_table(tmp_path / "load_step.dat", step_run(0.05, 0.01))
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.step_response(measure.load_table(path, []), VDD, 8 * US, 7 * US, 13 * US)


def test_command_fails_on_missing_data(tmp_path, capsys):
    assert measure.main(["regulate", "--data", str(tmp_path / "none.dat"), "--vdd", "1.2"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "regulate.dat", regulated_run(settling_sine(0.004, 0.005)))
    assert measure.main(["regulate", "--data", str(path), "--vdd", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "locked = 1" in lines
    assert any(line.startswith("vout_error_mv = 4") for line in lines)


def test_warm_start_command_needs_every_column(tmp_path, capsys):
    columns = warm_run()
    del columns["code7"]
    path = write_table(tmp_path / "warm_start.dat", columns)
    assert measure.main(["warm_start", "--data", str(path), "--vdd", "1.2", "--enable-us", "0.1",
                         "--start-us", "4", "--stop-us", "5"]) == 1
    assert "no column code7" in capsys.readouterr().err


def test_release_command_times_the_lock(tmp_path, capsys):
    path = write_table(tmp_path / "load_release.dat", step_run(0.020, 0.080, dip_first=False, locked_at=7.5 * US))
    assert measure.main(["load_release", "--data", str(path), "--vdd", "1.2", "--step-us", "8",
                         "--start-us", "7", "--stop-us", "12", "--locked-us", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "release_regulated = 0" in lines
    assert "release_locked_us = 0.5" in lines
