# ------------------------------------------------------------------------------
# test_model.py         Model and model bench on cases with known answers
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from railkeep import model, model_bench
from railkeep.controller import trim_value
from railkeep.model import ModelError, Parameters, Regulator, Sample, Scenario

NS = 1e-9
US = 1e-6


def parameters(**changes):
    """A plain corner: a unit of 20 uA at 0.8 V that falls to zero at VIN,
    constant group currents, a load that does not depend on VOUT and group
    responses that are steps at the flag."""
    grid = np.linspace(0, 1.4, 71)
    age = np.linspace(0, 40 * NS, 161)
    data = dict(
        corner="test", vin=1.2, capacitance=200e-12, vt=0.8,
        vout_grid=grid.tolist(), unit_current=(20e-6 * (1.2 - grid) / 0.4).tolist(), array_leakage=[0.0] * 71,
        coarse_ratio=1.0, group_current=[[1e-3] * 71, [2e-3] * 71],
        response_time=age.tolist(), group_on=[[1.0] * 161] * 2, group_off=[[0.0] * 161] * 2,
        load_ratio=[1.0] * 71, load_before=0.2e-3, load_after=3e-3,
        load_time=[0.0, 20 * NS, 40 * NS], load_shape=[0.0, 1.0, 1.0],
        zone_set=[0.840, 0.760, 0.720], zone_clear=[0.833, 0.767, 0.727],
        set_delay=[3 * NS, 4 * NS, 5 * NS], clear_delay=[5 * NS] * 3,
        reference_slope=[[14.5e6, 15e6], [10e6, 10e6], [10e6, 10e6]], delay_slope=0.0,
        hold_set=1 * NS, hold_release=2 * NS, trim_step=3e-3)
    data.update(changes)
    return Parameters.from_dict(data)


# ------------------------------------------------------------------------------
# VOUT on C_OUT
# ------------------------------------------------------------------------------

def test_constant_current_discharge():
    # EN never rises: no unit, group or HOLD acts, so 0.2 mA drains 200 pF at 1 mV/ns
    p = parameters(zone_set=[2.0, 0.1, 0.05], zone_clear=[1.9, 0.11, 0.06])
    trace = Regulator(p, Scenario(stop=300 * NS, step=1.0, enable=1.0, vout_start=0.8)).run(keep=True)
    assert trace.vout[-1] == pytest.approx(0.8 - 0.3, abs=1e-6)
    middle = np.interp(150 * NS, trace.time, trace.vout)
    assert middle == pytest.approx(0.65, abs=1e-6)


def test_discharge_scales_with_capacitance_and_load():
    p = parameters(capacitance=100e-12, load_before=0.1e-3, zone_set=[2.0, 0.1, 0.05],
                   zone_clear=[1.9, 0.11, 0.06])
    trace = Regulator(p, Scenario(stop=200 * NS, step=1.0, enable=1.0, vout_start=0.8)).run(keep=True)
    assert trace.vout[-1] == pytest.approx(0.6, abs=1e-6)


def test_rc_discharge():
    # a load of 0.8 mA at 0.8 V that scales with VOUT is 1 kOhm, so 200 pF
    # decays with a 200 ns time constant
    grid = np.linspace(0, 1.4, 71)
    p = parameters(load_ratio=(grid / 0.8).tolist(), load_before=0.8e-3,
                   zone_set=[2.0, 0.1, 0.05], zone_clear=[1.9, 0.11, 0.06])
    trace = Regulator(p, Scenario(stop=400 * NS, step=1.0, enable=1.0, vout_start=0.8)).run(keep=True)
    for time in (100 * NS, 200 * NS, 400 * NS):
        expected = 0.8 * np.exp(-time / (200 * NS))
        assert np.interp(time, trace.time, trace.vout) == pytest.approx(expected, abs=0.2e-3)


def step_with_group(regulator_class=Regulator):
    # No unit current: the 1 mA step drains 200 pF at 5 mV/ns, ZL sets at
    # 0.760 V, group 1 (2 mA) fires 4 ns later and turns VOUT up, so the
    # undershoot is 40 mV + 4 ns x 5 mV/ns = 60 mV, whatever the edge
    p = parameters(unit_current=[0.0] * 71, load_before=1e-9, load_after=1e-3,
                   load_time=[0.0, 0.25 * NS, 40 * NS], load_shape=[0.0, 1.0, 1.0],
                   zone_set=[2.0, 0.760, 0.5], zone_clear=[1.9, 0.767, 0.51])
    scenario = Scenario(stop=1.1 * US, step=1.0 * US, enable=20 * NS, vout_start=0.8, preset=True)
    return regulator_class(p, scenario).run(keep=True)


def test_step_undershoot_from_charge_balance():
    trace = step_with_group()
    assert trace.undershoot == pytest.approx(60e-3, abs=0.1e-3)
    lowest = trace.time[np.argmin(trace.vout)]
    assert lowest - 1.0 * US == pytest.approx(8.125 * NS + 4 * NS, abs=0.05 * NS)


class SwappedGroupSign(Regulator):
    """The group term entered with the wrong sign, as a slip in the model would."""

    def current(self, v, t):
        total = self.leakage(v) - self.load(t, v)
        if not self.holding:
            total += self.array_weight * self.unit(v)
        for g in range(2):
            if self.group_switch[g] is not None:
                total -= self.groups[g](v) * self.group_share(g, t)
        return total


def test_swapped_group_sign_is_caught():
    trace = step_with_group(SwappedGroupSign)
    assert abs(trace.undershoot - 60e-3) > 10e-3


def test_group_catches_droop_after_flag_delay():
    # The warm start arms the groups at code 0 with no unit current. VOUT falls
    # at 1 mV/ns through ZL's threshold, group 1 (1 mA) fires 4 ns later and
    # VOUT turns up there at 4 mV/ns.
    p = parameters(unit_current=[0.0] * 71, zone_set=[2.0, 0.760, 0.720], zone_clear=[1.9, 0.767, 0.727])
    start = 0.76 + 0.6
    scenario = Scenario(stop=700 * NS, step=1.0, enable=20 * NS, vout_start=start, preset=True)
    trace = Regulator(p, scenario).run(keep=True)
    first = trace.time < 620 * NS
    lowest = int(np.argmin(trace.vout[first]))
    crossing = (start - 0.760) / 1e6
    assert trace.time[lowest] == pytest.approx(crossing + 4 * NS, abs=0.05 * NS)
    assert trace.vout[lowest] == pytest.approx(0.760 - 4e-3, abs=0.05e-3)
    later = np.interp(trace.time[lowest] + 2 * NS, trace.time, trace.vout)
    assert later - trace.vout[lowest] == pytest.approx(8e-3, abs=0.05e-3)


def test_hold_turns_the_array_off():
    # VOUT falls at 1 mV/ns to 0.734 V while the controller starts, then 80
    # units of 20 uA against 0.2 mA lift it at 7 mV/ns until ZH and HOLD cut
    # the array, 3 + 1 ns after the crossing
    p = parameters(unit_current=[20e-6] * 71, zone_set=[0.840, 0.1, 0.05], zone_clear=[0.833, 0.11, 0.06])
    scenario = Scenario(stop=510 * NS, step=1.0, enable=20 * NS, vout_start=1.2, preset=True,
                        preset_code=80)
    trace = Regulator(p, scenario).run(keep=True)
    rising = trace.time > 470 * NS
    crossing = np.interp(0.840, trace.vout[rising], trace.time[rising])
    highest = int(np.argmax(np.where(rising, trace.vout, 0)))
    assert trace.time[highest] == pytest.approx(crossing + 4 * NS, abs=0.1 * NS)
    assert trace.vout[highest] == pytest.approx(0.840 + 4 * 7e-3, abs=0.3e-3)


# ------------------------------------------------------------------------------
# Array code and controller
# ------------------------------------------------------------------------------

def test_code_weights_coarse_and_fine():
    p = parameters(coarse_ratio=0.5)
    regulator = Regulator(p, Scenario(stop=NS, step=1.0))
    assert regulator.weight(0) == 0
    assert regulator.weight(5) == 5
    assert regulator.weight(64 + 5) == 32 + 5
    assert regulator.weight(1088) == 16 * 32 + 64


def test_mismatch_weights_follow_the_thermometer_order():
    sample = Sample(fine=np.arange(1, 65, dtype=float), coarse=np.full(16, 2.0))
    regulator = Regulator(parameters(), Scenario(stop=NS, step=1.0), sample)
    assert regulator.weight(3) == 1 + 2 + 3
    assert regulator.weight(64 + 2) == 128 + 3


@pytest.mark.parametrize("offset", [7e-3, -7e-3])
def test_calibration_cancels_the_offset(offset):
    # without noise the trim must land within one step of the offset, on its side
    p = parameters(cmp_offset=offset, load_before=0.4e-3)
    trace_regulator = Regulator(p, Scenario(stop=3.2 * US, step=1.0, enable=0.1 * US))
    trace_regulator.run()
    residual = offset + p.trim_step * trim_value(trace_regulator.controller.cal_sign << 4
                                                 | trace_regulator.controller.cal_mag)
    assert abs(residual) <= p.trim_step
    assert (trace_regulator.controller.cal_sign == 1) == (offset > 0)


def test_search_and_track_find_the_balance_code():
    # 0.4 mA over 20 uA units balances at code 20
    p = parameters(load_before=0.4e-3)
    regulator = Regulator(p, Scenario(stop=7 * US, step=1.0, enable=0.1 * US))
    trace = regulator.run(keep=True)
    assert trace.lock_time is not None
    assert abs(regulator.controller.level - 20) <= 1
    late = trace.vout[trace.time > 6 * US]
    assert abs(late.mean() - 0.8) < 6e-3


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    p = parameters()
    p.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json") == p


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        Parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"corner": "typical", "vin": 1.2,')
    with pytest.raises(ModelError, match="not JSON"):
        Parameters.load(path)


def test_missing_and_garbled_parameters(tmp_path):
    data = json.loads(json.dumps(parameters().__dict__))
    del data["capacitance"]
    with pytest.raises(ModelError, match="capacitance"):
        Parameters.from_dict(data)
    data = json.loads(json.dumps(parameters().__dict__))
    data["unit_current"] = ["x"] * 71
    with pytest.raises(ModelError, match="unit_current"):
        Parameters.from_dict(data)
    data["unit_current"] = [1e-6] * 70
    with pytest.raises(ModelError, match="unit_current has 70"):
        Parameters.from_dict(data)
    data = json.loads(json.dumps(parameters().__dict__))
    data["zone_clear"] = [0.845, 0.767, 0.727]
    with pytest.raises(ModelError, match="far side"):
        Parameters.from_dict(data)


def test_mismatch_sigmas_from_samples():
    samples = [dict(fine_unit_sigma_pct=pct, zh_set_mv=840 + 2 * a, zl_set_mv=760 - a, zl1_set_mv=720 + a,
                    group1_dc_ma=2.0 + b, group2_dc_ma=4.0 + 2 * b, cmp_offset_mv=c)
               for pct, a, b, c in ((2.0, -4, -0.1, 3), (4.0, 0, 0.0, -3), (3.0, 4, 0.1, 0))]
    sigmas = model.mismatch_sigmas(samples)
    assert sigmas["unit_sigma"] == pytest.approx(0.03)
    assert sigmas["zone_sigma"] == pytest.approx(4e-3)
    assert sigmas["zh_sigma"] == pytest.approx(8e-3)
    assert sigmas["group_sigma"] == pytest.approx(0.05)
    assert sigmas["cmp_sigma"] == pytest.approx(3e-3)
    with pytest.raises(ModelError, match="at least 3"):
        model.mismatch_sigmas(samples[:2])
    del samples[1]["cmp_offset_mv"]
    with pytest.raises(ModelError, match="lacks"):
        model.mismatch_sigmas(samples + samples[:1])


# ------------------------------------------------------------------------------
# Model bench measures
# ------------------------------------------------------------------------------

def test_crossing_both_senses_and_orders():
    x = np.linspace(0, 10, 11)
    y = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert model_bench.crossing(x, y, 2.5, True) == pytest.approx(2.5)
    assert model_bench.crossing(x, y, 2.5, False) == pytest.approx(7.5)
    assert model_bench.crossing(x, y[::-1], 2.5, True) == pytest.approx(2.5)
    assert model_bench.crossing(x, y, 2.5, True, after=3) is None
    assert model_bench.crossing(x, y, 6, True) is None


def test_figure_lines():
    text = "noise\nfigure tap_vt 0.7996\nfigure code_current 3 6.7e-05\n"
    assert model_bench.figures_of(text) == {"tap_vt": 0.7996, "code_current 3": 6.7e-05}
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.figures_of("figure tap_vt 0.79x")


def test_balance_code_counts_coarse_units():
    p = parameters(unit_current=[4e-6] * 71, load_before=0.5e-3, coarse_ratio=1.0)
    assert model_bench.balance_code(p) == 125
    p = parameters(unit_current=[4e-6] * 71, load_before=0.5e-3, coarse_ratio=0.5)
    # one coarse unit is 32 fine units: 2 coarse (64) and 61 fine make 125
    assert model_bench.balance_code(p) == 128 + 61


def trip_files(folder, offsets):
    # ramp of 1 mV a cycle from -20 mV; the output rises 1 ns after the first
    # rising edge (12.6 ns + k 25 ns) at which the input is above the offset
    time = np.arange(0, 1.6e-6, 0.25e-9)
    difference = -20e-3 + np.clip(time - 50e-9, 0, None) * 1e-3 / 25e-9
    for code, offset in offsets.items():
        edges = 12.6e-9 + 25e-9 * np.arange(64)
        above = edges[(edges > 50e-9) & (np.interp(edges, time, difference) > offset)][0]
        out = np.where(time > above + 1e-9, 1.2, 0.0)
        rows = "\n".join(f"{t:.6e} {d:.6e} {o:.3f}" for t, d, o in zip(time, difference, out))
        (folder / f"model_trip_{code}.dat").write_text("time difference out\n" + rows + "\n")


def test_strongarm_offset_and_trim_step(tmp_path):
    trip_files(tmp_path, {0: 5e-3, 4: 21e-3})
    found = model_bench.strongarm_parameters(str(tmp_path))
    assert found["cmp_offset"] == pytest.approx(5e-3, abs=0.6e-3)
    assert found["trim_step"] == pytest.approx(4e-3, abs=0.3e-3)


def test_strongarm_trim_sign_swapped_is_caught(tmp_path):
    trip_files(tmp_path, {0: 5e-3, 4: -11e-3})
    with pytest.raises(model_bench.BenchError, match="not up"):
        model_bench.strongarm_parameters(str(tmp_path))


def test_missing_and_garbled_data_files(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no data file"):
        model_bench.table(str(tmp_path), "absent.dat", ["v-sweep"])
    (tmp_path / "short.dat").write_text("v-sweep array_off\n0 1e-6\n0.02\n")
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.table(str(tmp_path), "short.dat", ["v-sweep"])
    (tmp_path / "text.dat").write_text("v-sweep array_off\n0 1e-6\n0.02 nan?\n")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.table(str(tmp_path), "text.dat", ["v-sweep"])
    (tmp_path / "other.dat").write_text("v-sweep array_off\n0 1e-6\n0.02 2e-6\n")
    with pytest.raises(model_bench.BenchError, match="no column array_fine"):
        model_bench.table(str(tmp_path), "other.dat", ["v-sweep", "array_fine"])


def test_yield_counts_lock_and_droop():
    p = parameters(load_before=0.4e-3, unit_sigma=0.02, zone_sigma=3e-3, group_sigma=0.02, cmp_sigma=5e-3)
    result = model.run_yield(p, 3, seed=7)
    assert result["samples"] == 3
    assert result["lock_yield_pct"] == pytest.approx(100 * (3 - result["lock_failures"]) / 3)
    for limit in (180, 120):
        assert result[f"droop_yield_{limit}_pct"] == pytest.approx(100 * (3 - result[f"droop_failures_{limit}"]) / 3)
    assert 0 < result["undershoot_mean_mv"] <= result["undershoot_max_mv"]
    assert model.run_yield(p, 3, seed=7) == result
