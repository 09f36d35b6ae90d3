import re

import pytest

from conftest import ROOT
from golane.held_line import (Group, HeldLineError, held_line, merge_units,
                               statements, subcircuits)

LINE = (ROOT / "circuits" / "delay_line.sp").read_text()
STAGES = 24
UNITS = 94


def edited(old, new, text=LINE):
    assert old in text
    return text.replace(old, new, 1)


def groups(text):
    """Held units as {(unit, stage, level): count}, with each group's tie checked."""
    cells = subcircuits(text)
    body = cells["delay_line_held"][1]
    ties = {fields[1]: fields for _, fields in body if fields[0].startswith("rtie_")}
    found = {}
    for _, fields in body:
        if not fields[0].startswith("xu"):
            continue
        unit, count = re.fullmatch(r"(\w+)_x(\d+)", fields[-1]).groups()
        count = int(count)
        pin = next(field for field in fields[1:-1] if re.fullmatch(r"u\d+", field))
        _, _, rail, ohms = ties.pop(pin)
        assert float(ohms) == pytest.approx(100 / count)
        stage = int(fields[1][1:])
        key = (unit, stage, rail == "pin_high")
        assert key not in found
        found[key] = count

        # every line of the scaled unit carries the count
        assert all(line[-1] == f"m={count}" for _, line in cells[fields[-1]][1])
    assert not ties
    return found


def expected(code, moved=()):
    """Units of each stage at each level, as the line places them."""
    counts = {}
    for unit in range(1, UNITS + 1):
        name = "delay_unit_p" if unit in moved else "delay_unit"
        key = (name, (unit - 1) % STAGES + 1, unit <= code)
        counts[key] = counts.get(key, 0) + 1
    return counts


@pytest.mark.parametrize("code", [0, 1, 23, 47, 93, 94])
def test_every_unit_counted_once(code):
    found = groups(held_line(LINE, code))
    assert found == expected(code)
    assert sum(found.values()) == UNITS


def test_counts_at_codes_0_47_94():
    assert sorted(set(groups(held_line(LINE, 0)).values())) == [3, 4]
    assert set(groups(held_line(LINE, 94)).values()) == {3, 4}
    at_47 = groups(held_line(LINE, 47))
    assert at_47[("delay_unit", 1, True)] == 2
    assert at_47[("delay_unit", 1, False)] == 2
    assert at_47[("delay_unit", 23, True)] == 2
    assert at_47[("delay_unit", 23, False)] == 1
    assert at_47[("delay_unit", 24, True)] == 1
    assert at_47[("delay_unit", 24, False)] == 2
    assert len(at_47) == 2 * STAGES


def test_device_lines_scaled():
    cells = subcircuits(held_line(LINE, 47))
    unit = [" ".join(fields) for _, fields in subcircuits(LINE)["delay_unit"][1]]
    assert [" ".join(fields) for _, fields in cells["delay_unit_x2"][1]] == [
        line + " m=2" for line in unit]
    assert "delay_unit_x3" not in cells and "delay_unit_x4" not in cells


def test_other_lines_unchanged():
    source = [raw for raw, fields in subcircuits(LINE)["delay_line"][1]
              if not fields[0].startswith("xu")]
    held = [raw for raw, fields in subcircuits(held_line(LINE, 47))["delay_line_held"][1]
            if not fields[0].startswith(("xu", "rtie_"))]
    assert held == source
    assert "Na0n a0 ck vss vss nmos_rvt nfin=2 $ one of 18 loads on the clock receiver" in held


def test_ports():
    ports = subcircuits(held_line(LINE, 5))["delay_line_held"][0]
    assert ports == ["ck", "ckb", "ckd", "ckdb", "vdd", "vss", "pin_high", "pin_low"]


def test_units_grouped_by_subcircuit():
    unit_p = """.subckt delay_unit_p a b u vdd vss
Nsa a u ca vdd pmos_slvt nfin=3
Nca vss ca vss vss nmos_slvt nfin=10
Nsb b u cb vdd pmos_slvt nfin=3
Ncb vss cb vss vss nmos_slvt nfin=10
.ends delay_unit_p

"""
    text = edited(".subckt delay_stage", unit_p + ".subckt delay_stage")
    text = edited("xu40 a16 b16 u40 vss delay_unit", "xu40 a16 b16 u40 vdd vss delay_unit_p",
                  text)
    for code in (39, 40):
        assert groups(held_line(text, code)) == expected(code, moved={40})


def test_continuations_and_comments():
    found = statements("* note\nxa n1\n+ n2 $ inline\n\n+ n3 sub\nNb d g s b nfet nfin=2 ; tail\n")
    assert [fields for _, fields in found] == [["xa", "n1", "n2", "n3", "sub"],
                                               ["Nb", "d", "g", "s", "b", "nfet", "nfin=2"]]


@pytest.mark.parametrize("code", [-1, 95, 47.5, None])
def test_code_out_of_range(code):
    with pytest.raises(HeldLineError):
        held_line(LINE, code)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit delay_line"),
    (LINE.replace(".subckt delay_line ", ".subckt delay_lines "), "no subcircuit delay_line"),
    (LINE.replace(".ends delay_line\n", ""), "has no .ends"),
    (edited("xu7 a7 b7 u7 vss delay_unit\n", ""), "pins with no unit: u7"),
    (edited("xu7 a7 b7 u7 vss delay_unit", "xu7 a7 b7 u8 vss delay_unit"), "more than one unit"),
    (edited("xu7 a7 b7 u7 vss delay_unit", "xu7 a7 b7 u7 vss"), "does not match"),
    (edited("xu7 a7 b7 u7 vss delay_unit", "xu7 a7 b7 u7 vss delay_units"), "does not match"),
    (edited("xu7 a7 b7 u7 vss delay_unit", "xu7 a7 b7 u7 vss delay_unit m=2"), "other than"),
    (edited("xu7 a7 b7 u7 vss delay_unit", "xu7 a7 u7 u7 vss delay_unit"), "other than"),
    (edited("cw_a0 a0 vss", "cw_a0 u3 vss"), "other than"),
    (edited("+ u83 u84", "+ u83 u83"), "has pins"),
    (edited("cw_u u vss {0.15f*wire}", "xw u vss wire_load"), "m cannot scale"),
    (edited("cw_u u vss {0.15f*wire}", "cw_u u vss {0.15f*wire} m=2"), "already carries m"),
    (edited("cw_u u vss {0.15f*wire}", ".param load=1"), "m cannot scale"),
    ("+ u1 u2\n" + LINE, "continuation"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(HeldLineError, match=message):
        held_line(text, 47)


def test_parameters_refused():
    with pytest.raises(HeldLineError, match="does not match"):
        held_line(edited(".subckt delay_unit a b u vss", ".subckt delay_unit a b u vss params: k=1"),
                  47)
    with pytest.raises(HeldLineError, match="takes parameters"):
        held_line(edited("+ ckd ckdb vdd vss", "+ ckd ckdb vdd vss params: k=1"), 47)


def test_merge_units_groups_by_rail():
    # a sweep over codes 36 to 40: units below held high, units above held low, the rest alone
    labels = {f"u{unit}": "high" if unit <= 36 else "low" if unit > 40 else f"p{unit}"
              for unit in range(1, UNITS + 1)}
    rails = ["high", "low"] + [f"p{unit}" for unit in range(37, 41)]
    text = merge_units(LINE, labels, rails, 1000.0, "line_part").text
    ports, body = subcircuits(text)["line_part"]
    assert ports[-6:] == rails
    ties = {fields[1]: (fields[2], float(fields[3])) for _, fields in body
            if fields[0].startswith("rtie_")}
    assert ties["u37"] == ("p37", 1000.0)
    assert ties["u40"] == ("p40", 1000.0)
    # stage 13: unit 13 high, 37 alone, 61 and 85 low
    assert ties["u13"] == ("high", 1000.0)
    assert ties["u61"] == ("low", 500.0)
    assert ties["u1"] == ("high", 500.0)
    assert "u25" not in ties and "xu25" not in [fields[0] for _, fields in body]
    calls = [fields for _, fields in body if fields[0].startswith("xu")]
    assert sum(int(fields[-1].split("_x")[1]) for fields in calls) == UNITS


def test_merge_units_gives_the_groups_of_its_text():
    labels = {f"u{unit}": "high" if unit <= 36 else "low" if unit > 40 else f"p{unit}"
              for unit in range(1, UNITS + 1)}
    rails = ["high", "low"] + [f"p{unit}" for unit in range(37, 41)]
    merged = merge_units(LINE, labels, rails, 1000.0, "line_part", "for a range")
    ports, body = subcircuits(merged.text)["line_part"]
    assert merged.ports == ports == ["ck", "ckb", "ckd", "ckdb", "vdd", "vss"] + rails

    # one group for each merged call of the text, in its order, with its tie's rail
    calls = [fields for _, fields in body if fields[0].startswith("xu")]
    ties = {fields[1]: fields[2] for _, fields in body if fields[0].startswith("rtie_")}
    assert len(merged.groups) == len(calls)
    for group, fields in zip(merged.groups, calls):
        assert group.pin in fields and fields[-1].endswith(f"_x{group.count}")
        assert ties[group.pin] == group.rail
    assert sum(group.count for group in merged.groups) == UNITS

    # stage 13: unit 13 high, 37 alone, 61 and 85 low
    assert Group("high", "u13", 1) in merged.groups
    assert Group("p37", "u37", 1) in merged.groups
    assert Group("low", "u61", 2) in merged.groups
    assert Group("high", "u1", 2) in merged.groups


@pytest.mark.parametrize("labels, rails, message", [
    ({f"u{unit}": "high" for unit in range(1, UNITS + 1)}, ["low"], "not a rail"),
    ({f"u{unit}": "a1" for unit in range(1, UNITS + 1)}, ["a1"], "already uses"),
    ({f"u{unit}": "high" for unit in range(1, UNITS)}, ["high"], "not u1 to u93"),
])
def test_merge_units_bad_rails_fail(labels, rails, message):
    with pytest.raises(HeldLineError, match=message):
        merge_units(LINE, labels, rails, 100.0, "line_part")
