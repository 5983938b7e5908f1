# ------------------------------------------------------------------------------
# test_flow_bench.py    Flow report parser on small report texts
# ------------------------------------------------------------------------------
import os
import shutil

import pytest

from railkeep import flow_bench

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")
BASE = os.path.join(flow_bench.PLATFORM, flow_bench.DESIGN, "base")


def work_tree(tmp_path, replace=None):
    """A finished flow's folder from the cases, with some files swapped or left out."""
    files = {
        "reports/6_slow_max.json": "slow_max.json",
        "reports/6_slow_min.json": "slow_min.json",
        "reports/6_fast_max.json": "fast_max.json",
        "reports/6_fast_min.json": "fast_min.json",
        "reports/6_slow_internal.json": "slow_internal.json",
        "reports/6_fast_internal.json": "fast_internal.json",
        "logs/5_2_route.json": "route.json",
        "logs/6_report.json": "report.json",
        "flow.done": "flow.done",
    }
    files.update(replace or {})
    for target, case in files.items():
        if case is None:
            continue
        folder, name = os.path.split(target)
        path = tmp_path / folder / BASE / name if folder else tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, case), path)
    return str(tmp_path)


def test_figures(tmp_path):
    result = flow_bench.figures(work_tree(tmp_path))
    # worst of setup and hold at each corner, in ns
    assert result["setup_slow_ns"] == pytest.approx(4.087)
    assert result["hold_slow_ns"] == pytest.approx(0.231)
    assert result["slack_slow_ns"] == pytest.approx(0.231)
    assert result["slack_fast_ns"] == pytest.approx(-0.020)
    assert result["internal_slow_ns"] == pytest.approx(12.791)
    assert result["internal_fast_ns"] == pytest.approx(17.342)
    assert result["route_violations"] == 0
    assert result["cells"] == 5979
    assert result["cell_area_um2"] == pytest.approx(65973.2)
    assert (result["wall_s"], result["cpu_s"]) == (412, 655)


def test_route_violations_add_drc_and_antenna(tmp_path):
    result = flow_bench.figures(work_tree(tmp_path, {"logs/5_2_route.json": "route_drc.json"}))
    assert result["route_violations"] == 14


def test_printed_figures(tmp_path, capsys):
    assert flow_bench.main(["--reuse", "--work", work_tree(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "slack_slow_ns = 0.231" in lines
    assert "slack_fast_ns = -0.020" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize("swap, message", [
    ({"reports/6_fast_min.json": None}, "no report .*6_fast_min.json"),
    ({"reports/6_slow_max.json": "truncated.json"}, "not JSON"),
    ({"reports/6_slow_min.json": "no_slack.json"}, "slow hold: check without a finite slack"),
    ({"reports/6_fast_max.json": "no_checks.json"}, "fast setup: no timing check"),
    ({"reports/6_slow_internal.json": None}, "no report .*6_slow_internal.json"),
    ({"logs/5_2_route.json": "route_no_drc.json"}, "no figure detailedroute__route__drc_errors"),
    ({"logs/5_2_route.json": "truncated.json"}, "not JSON"),
    ({"logs/6_report.json": None}, "no report .*6_report.json"),
    ({"flow.done": None}, "did not finish"),
    ({"flow.done": "flow_garbled.done"}, "not 'name = number'"),
])
def test_bad_reports_fail(tmp_path, capsys, swap, message):
    work = work_tree(tmp_path, swap)
    with pytest.raises(flow_bench.FlowError, match=message):
        flow_bench.figures(work)
    assert flow_bench.main(["--reuse", "--work", work]) == 1
    output = capsys.readouterr()
    assert "slack_slow_ns" not in output.out
    assert "flow_bench:" in output.err
