# ------------------------------------------------------------------------------
# test_logic_bench.py   Controller bench log parsing
# ------------------------------------------------------------------------------
import pytest

from railkeep import logic_bench
from railkeep.logic_bench import LogicBenchError

GOOD_CASE = ("CASE load_typical_0.4mA PASS lock_us=6.459 settle_us=5.667 mean_mv=-1.18 ripple_mv=12.52 "
             "zone_events=0 trim=4 trim_target=3.67 unknowns=0 decode_errors=0 max_move=0 injected=- lock_by=turns")
FAST_MISS = ("CASE load_fast_0.1mA FAIL lock_us=7.109 settle_us=12.288 mean_mv=0.13 ripple_mv=0.03 "
             "zone_events=0 trim=1 trim_target=-0.00 unknowns=0 decode_errors=0 max_move=0 injected=- lock_by=holds reason=settle")
RELEASE_MISS = ("CASE release_fast_3_to_0.1mA FAIL lock_us=7.084 settle_us=10.488 mean_mv=-3.06 ripple_mv=130.29 "
                "zone_events=3 trim=1 trim_target=-0.33 unknowns=0 decode_errors=0 max_move=32 injected=- lock_by=turns "
                "reason=ripple,zone,settle")
FINISH = "tb/logic/railkeep_bench.sv:407: $finish called at 17316200 (1ps)"


def bench_log(*cases, summary=None):
    lines = list(cases)
    if summary is None:
        summary = f"BENCH cases={len(cases)} failures={sum(' FAIL ' in case for case in cases)}"
    lines += [summary, FINISH]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_good_log_has_no_miss():
    assert logic_bench.parse_bench(bench_log(GOOD_CASE)) == []


def test_two_failing_cases_are_listed():
    misses = logic_bench.parse_bench(bench_log(FAST_MISS, GOOD_CASE, RELEASE_MISS))
    assert misses == [("load_fast_0.1mA", "settle"), ("release_fast_3_to_0.1mA", "ripple,zone,settle")]


def test_truncated_log_raises():
    text = bench_log(GOOD_CASE, FAST_MISS)
    truncated = text[:text.index("BENCH")]
    with pytest.raises(LogicBenchError, match="no summary"):
        logic_bench.parse_bench(truncated)


def test_garbled_case_line_raises():
    with pytest.raises(LogicBenchError, match="garbled"):
        logic_bench.parse_bench(bench_log(GOOD_CASE, "CASE load_fast_0.1mA FA#L lock_us=7.1"))


def test_summary_disagreeing_with_cases_raises():
    with pytest.raises(LogicBenchError, match="summary says"):
        logic_bench.parse_bench(bench_log(GOOD_CASE, FAST_MISS, summary="BENCH cases=2 failures=0"))


def test_failing_case_without_reason_raises():
    with pytest.raises(LogicBenchError, match="no reason"):
        logic_bench.parse_bench(bench_log(FAST_MISS.rsplit(" reason=", 1)[0]))


def test_empty_log_raises():
    with pytest.raises(LogicBenchError):
        logic_bench.parse_bench("")


# ------------------------------------------------------------------------------
# Reset log
# ------------------------------------------------------------------------------

def test_clean_reset():
    assert logic_bench.parse_reset("RESET samples=73 unknown_bits=0\n") == 0


def test_reset_with_unknown_bits():
    text = "RESET samples=73 unknown_bits=2\nUNKNOWN bit=3\nUNKNOWN bit=17\n"
    assert logic_bench.parse_reset(text) == 2


def test_truncated_reset_log_raises():
    with pytest.raises(LogicBenchError, match="lists"):
        logic_bench.parse_reset("RESET samples=73 unknown_bits=2\nUNKNOWN bit=3\n")


def test_reset_log_without_summary_raises():
    with pytest.raises(LogicBenchError, match="no summary"):
        logic_bench.parse_reset("UNKNOWN bit=3\n")
