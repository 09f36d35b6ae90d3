import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("delay_line_netlist",
                                              ROOT / "scripts/delay_line_netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "circuits/delay_line.sp").read_text() == netlist.netlist()


def test_every_code_switches_in_its_own_number_of_units():
    for code in (0, 1, 16, 17, 47, netlist.UNITS):
        assert sum(netlist.units(code, stage) for stage in range(1, netlist.STAGES + 1)) == code


def test_every_step_moves_one_unit_on_one_stage():
    for code in range(netlist.UNITS):
        moved = [netlist.units(code + 1, stage) - netlist.units(code, stage)
                 for stage in range(1, netlist.STAGES + 1)]
        assert sorted(moved) == [0] * (netlist.STAGES - 1) + [1]


def test_one_pin_and_two_switches_a_unit():
    text = netlist.netlist()
    for unit in (1, 47, 94):
        switches = [line for line in text.splitlines()
                    if line.startswith("N") and line.split()[2] == f"u{unit}"]
        assert len(switches) == 2
    header = text.split("\n\n")[0].replace("\n+", "").splitlines()[-1].split()
    assert header[-6:] == ["u93", "u94", "ckd", "ckdb", "vdd", "vss"] and "u95" not in text


def test_ports_within_the_simulator_limit():
    # ngspice left a subcircuit of 101 nodes unconnected without a message
    header = netlist.netlist().split("\n\n")[0].replace("\n+", "").splitlines()[-1]
    assert header.startswith(".subckt delay_line ")
    assert len(header.split()) - 2 == 100


def test_odd_and_even_stages_stay_balanced():
    assert netlist.parity_spread() == 1


def test_odd_stages_first_are_refused(monkeypatch):
    stages = netlist.STAGES
    monkeypatch.setattr(netlist, "ORDER", list(range(1, stages + 1, 2)) + list(range(2, stages + 1, 2)))
    assert netlist.parity_spread() > 1
    with pytest.raises(SystemExit):
        netlist.check()


def test_a_stage_named_twice_is_refused(monkeypatch):
    monkeypatch.setattr(netlist, "ORDER", [1] + list(range(1, netlist.STAGES)))
    with pytest.raises(SystemExit):
        netlist.check()
