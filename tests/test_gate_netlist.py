# ------------------------------------------------------------------------------
# test_gate_netlist.py  Routed netlist to SPICE on small cases
# ------------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gates")

spec = importlib.util.spec_from_file_location("gate_netlist", os.path.join(ROOT, "scripts", "gate_netlist.py"))
gate_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_netlist)


def convert(name):
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    return gate_netlist.build(text, "toy", os.path.join(CASES, "cells.spice"),
                              os.path.join(CASES, "wrapper.spice"), "toy")


def instance(lines, name):
    matches = [line.split() for line in lines if line.split()[0] == name]
    assert len(matches) == 1, name
    return matches[0]


def test_ports_follow_wrapper():
    header, lines, counts = convert("toy.v")
    ports = " ".join(" ".join(line.lstrip("+").split()) for line in header[1:])
    assert header[0] == ".subckt toy"
    assert ports == "VDD VSS CLK EN DATA_1 DATA_0 OUT_1 OUT_0 DONE"


def test_pins_in_library_order():
    _, lines, counts = convert("toy.v")
    # Q CLK D RESET_B VDD VSS
    flop = instance(lines, "xstate_reg_0___DFF_")
    assert flop[1:] == ["n_held_0_", "CLK", "DATA_0", "EN", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    inverter = instance(lines, "x_2_")
    assert inverter[1:] == ["OUT_1", "DATA_1", "VDD", "VSS", "sg13g2_inv_1"]
    assert counts == {"sg13g2_dfrbpq_1": 2, "sg13g2_inv_1": 2, "sg13g2_fill_1": 1}


def test_assigns_join_ports():
    _, lines, _ = convert("toy.v")
    # _0_ drives OUT_0 and DONE, so one port keeps the node and the other joins it
    inverter = instance(lines, "x_1_")
    assert inverter[1:3] == ["OUT_0", "n_held_0_"]
    joins = [line.split() for line in lines if line.startswith("vjoin")]
    assert joins == [["vjoin0", "DONE", "OUT_0", "0"]]


def test_constants_and_open_pins():
    _, lines, _ = convert("toy.v")
    flop = instance(lines, "x_3_")
    assert flop[1:5] == ["n_open_1", "CLK", "VDD", "EN"]


def test_unknown_cell_fails():
    with pytest.raises(gate_netlist.NetlistError, match="sg13g2_nand9_1.*not in"):
        convert("unknown_cell.v")


def test_port_mismatch_fails():
    with pytest.raises(gate_netlist.NetlistError, match="missing EN"):
        convert("missing_port.v")


def test_truncated_netlist_fails():
    with pytest.raises(gate_netlist.NetlistError, match="ends inside"):
        convert("truncated.v")


def test_missing_netlist_fails(tmp_path):
    status = gate_netlist.main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice")])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
