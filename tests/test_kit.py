from pathlib import Path

import pytest

from golane.kit import KitError, capacitance_only, read_library

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def library():
    return read_library((CASES / "kit_library.sp").read_text())


def test_resistors_shorted_capacitors_kept(library):
    lines = capacitance_only(library, "TESTINV").splitlines()
    assert lines[0] == ".subckt TESTINV VSS VDD A Y"
    assert lines[-1] == ".ends TESTINV"
    devices = [line for line in lines if line.startswith("N")]
    assert devices == ["NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3",
                       "NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3"]
    capacitors = sorted(tuple(line.split()[1:]) for line in lines if line.startswith("c"))
    assert capacitors == sorted([("A", "VSS", "0.1f"), ("A", "VSS", "0.2f"),
                                 ("Y", "VSS", "0.3f"), ("Y", "A", "0.05f")])
    assert not any(line.startswith("r") for line in lines)


def test_cell_names_are_not_case_sensitive(library):
    assert capacitance_only(library, "testinv") == capacitance_only(library, "TESTINV")


def test_resistor_between_ports_fails(library):
    with pytest.raises(KitError, match="joins ports"):
        capacitance_only(library, "SHORTED")


def test_missing_cell_fails(library):
    with pytest.raises(KitError, match="no cell"):
        capacitance_only(library, "NOKIT_CELL")


def test_garbled_library_fails():
    with pytest.raises(KitError, match="no .ends"):
        read_library(".subckt A VSS VDD\nM0 a b c d nmos_rvt nfin=1\n")
    with pytest.raises(KitError, match="continuation"):
        read_library("+ nfin=3\n")
    text = (CASES / "kit_library.sp").read_text().replace("x_PM_TESTINV%Y vss Y", "x_PM_TESTINV%Y vss")
    with pytest.raises(KitError, match="ports"):
        capacitance_only(read_library(text), "TESTINV")
    with pytest.raises(KitError, match="not a device"):
        capacitance_only(read_library(".subckt B VSS Y\nq1 Y VSS VSS npn\n.ends B\n"), "B")


def test_fingers_become_one_device_with_m(library):
    devices = [line for line in capacitance_only(library, "TESTINV2").splitlines()
               if line.startswith("N")]
    # M0 and M1 meet on Y once their drain resistors are shorted; M4 has other fins and M5
    # another gate, so they stay devices of their own
    assert devices == ["NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 m=2",
                       "NM2 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 m=2",
                       "NM4 Y A VSS VSS nmos_rvt L=2e-08 nfin=2",
                       "NM5 Y VDD VSS VSS nmos_rvt L=2e-08 nfin=3"]
