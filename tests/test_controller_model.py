# ------------------------------------------------------------------------------
# test_controller_model.py  Cycle model against the RTL on the plant
# ------------------------------------------------------------------------------
import pytest

from railkeep import logic_bench
from railkeep.controller import Controller, RELOCK

# Bench case indices: the 0.4 to 3 mA step at slow and typical, and the
# re-lock cases with 3.5 and 23 uA units
CASES = [(40, 41), (51, 56)]

# Light load and a load between two codes at fast, where TRACK dithers
TRACK_CASES = [(6, 7), (11, 11)]


def replay(text):
    """Clock the cycle model with the RTL's inputs, return (cycles, mismatches, states)."""
    controller = None
    expected = None
    cycles, mismatches, states = 0, [], set()
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "enable" and len(fields) == 1:
            controller = Controller()
            expected = None
        elif fields[0] == "in" and len(fields) == 5 and controller is not None:
            enable, cmp, latch, level = fields[1:]
            controller.clock(enable == "1", cmp == "1", tuple(bit == "1" for bit in latch),
                             tuple(bit == "1" for bit in level))
            expected = (controller.code, controller.state, controller.trim, int(controller.locked))
            states.add(controller.state)
        elif fields[0] == "out" and len(fields) == 5 and expected is not None:
            rtl = tuple(int(value, 10) for value in fields[1:4]) + (int(fields[4], 2),)
            cycles += 1
            if rtl != expected:
                mismatches.append((number, rtl, expected))
        else:
            raise ValueError(f"steps line {number}: unexpected '{line}'")
    if cycles == 0:
        raise ValueError("steps file holds no cycle")
    return cycles, mismatches, states


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    work = tmp_path_factory.mktemp("lockstep")
    logic_bench.build(logic_bench.BENCH_SOURCES, "bench.vvp", str(work))
    return work


def replay_cases(bench_image, first, last):
    logic_bench.simulate("bench.vvp", str(bench_image), ["+steps", f"+first={first}", f"+last={last}"])
    with open(bench_image / "steps.txt") as steps:
        cycles, mismatches, states = replay(steps.read())
    assert cycles > 600 * (last - first + 1)
    assert mismatches == []
    return states


@pytest.mark.parametrize("first, last", CASES)
def test_model_follows_rtl_through_relock(bench_image, first, last):
    assert RELOCK in replay_cases(bench_image, first, last)


@pytest.mark.parametrize("first, last", TRACK_CASES)
def test_model_follows_rtl_in_track(bench_image, first, last):
    replay_cases(bench_image, first, last)


def test_replay_catches_a_wrong_code():
    text = "enable\nin 1 0 000 000\nout 5 0 0 0\n"
    cycles, mismatches, _ = replay(text)
    assert cycles == 1 and len(mismatches) == 1


def test_replay_rejects_garbled_and_empty_input():
    with pytest.raises(ValueError, match="unexpected"):
        replay("enable\nin 1 0 000\n")
    with pytest.raises(ValueError, match="no cycle"):
        replay("enable\n")
