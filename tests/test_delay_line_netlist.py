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
    for code in (0, 1, 31, 32, 95, 127):
        assert sum(netlist.units(code, stage) for stage in range(1, netlist.STAGES + 1)) == code


def test_prefix_changes_of_the_placement():
    assert netlist.prefix_changes() == (0, 2)


def test_groups_in_sequence_are_refused(monkeypatch):
    placement = dict(netlist.PLACEMENT)
    placement["g1"] = {stage: 4 for stage in range(9, 17)}
    monkeypatch.setattr(netlist, "PLACEMENT", placement)
    low, high = netlist.prefix_changes()
    assert low < -1 or high > 2
    with pytest.raises(SystemExit):
        netlist.check()


def test_a_bank_short_of_units_is_refused(monkeypatch):
    placement = dict(netlist.PLACEMENT)
    placement["f4"] = {stage: 1 for stage in (2, 4, 6, 8, 9, 11, 13, 15)}
    monkeypatch.setattr(netlist, "PLACEMENT", placement)
    with pytest.raises(SystemExit):
        netlist.check()
