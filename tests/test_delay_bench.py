import re
import shutil

import pytest

from conftest import ROOT
from golane import delay_bench
from golane.delay_bench import EDGE, HIGH, LOW, RunError

T_END = 200e-12  # of wrdata_tran.txt
LINE = (ROOT / "circuits" / "delay_line.sp").read_text()
UNITS = 94
VDD = 0.7
SINGLE = [(f"u{unit}", 1) for unit in range(1, UNITS + 1)]


class Finished:
    def __init__(self, code=0):
        self.code = code

    def wait(self):
        return self.code


def test_level_pwl_moves_only_on_a_change():
    points = delay_bench.level_pwl([(0.0, 0.0), (1e-9, 0.7), (2e-9, 0.7), (3e-9, 0.0)], 4e-9)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + EDGE, 0.7), (3e-9, 0.7),
                      (3e-9 + EDGE, 0.0), (5e-9, 0.0)]


def test_pin_is_high_from_its_own_code():
    schedule = [(0.0, 3), (1e-9, 5), (2e-9, 4)]
    assert delay_bench.pin_pwl(schedule, 0.7, 3e-9, 5) == [
        (0.0, 0.0), (1e-9, 0.0), (1e-9 + EDGE, 0.7), (2e-9, 0.7), (2e-9 + EDGE, 0.0),
        (4e-9, 0.0)]
    # unit 3 stays high throughout, unit 6 stays low
    assert [v for _, v in delay_bench.pin_pwl(schedule, 0.7, 3e-9, 3)] == [0.7, 0.7]
    assert [v for _, v in delay_bench.pin_pwl(schedule, 0.7, 3e-9, 6)] == [0.0, 0.0]


def test_code_vector_sums_every_pin_once():
    text = " ".join(delay_bench.code_vector(0.7, SINGLE))
    for unit in range(1, delay_bench.UNITS + 1):
        assert text.count(f"v(u{unit})") == 1
    assert text.endswith("/0.700000")


@pytest.fixture
def folder(scratch, cases):
    path = scratch / "delay_bench"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir()
    shutil.copy(cases / "wrdata_tran.txt", path / "sweep.dat")
    return path


def use_log(folder, cases, name):
    shutil.copy(cases / name, folder / "sweep.log")


@pytest.mark.parametrize("log", ["delay_run_clean.log", "delay_run_point_singular.log"])
def test_clean_run_passes(folder, cases, log):
    use_log(folder, cases, log)
    waves = delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat"], T_END)
    assert waves[0]["time"][-1] == pytest.approx(T_END)


@pytest.mark.parametrize("log", ["delay_run_timestep.log", "delay_run_transient_singular.log"])
def test_failure_marks_fail(folder, cases, log):
    use_log(folder, cases, log)
    with pytest.raises(RunError, match="sweep failed"):
        delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat"], T_END)


def test_nonzero_exit_fails(folder, cases):
    use_log(folder, cases, "delay_run_clean.log")
    with pytest.raises(RunError, match="exit 1"):
        delay_bench.finish(folder, "sweep", Finished(1), ["sweep.dat"], T_END)


def test_run_short_of_its_stop_time_fails(folder, cases):
    use_log(folder, cases, "delay_run_clean.log")
    with pytest.raises(RunError, match="stops at"):
        delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat"], 2 * T_END)


def test_missing_run_or_waveform_fails(folder, cases):
    use_log(folder, cases, "delay_run_clean.log")
    # one analysis in the log for two expected runs
    with pytest.raises(RunError, match="1 of 2 runs"):
        delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat", "other.dat"], T_END)
    (folder / "sweep.dat").unlink()
    with pytest.raises(RunError, match="no such"):
        delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat"], T_END)


def test_garbled_waveform_fails(folder, cases):
    use_log(folder, cases, "delay_run_clean.log")
    shutil.copy(cases / "delay_garbled.txt", folder / "sweep.dat")
    with pytest.raises(RunError):
        delay_bench.finish(folder, "sweep", Finished(), ["sweep.dat"], T_END)


class Waiting:
    """A process that ends on its fifth poll."""

    def __init__(self):
        self.polls = 0

    def poll(self):
        self.polls += 1
        return 0 if self.polls > 4 else None

    def kill(self):
        pass

    def wait(self):
        return 0


@pytest.mark.parametrize("parallel, idle, peak_expected", [(None, 8, 2), (3, 8, 3), (3, 0, 1)])
def test_run_jobs_keeps_parallel_processes_running(monkeypatch, tmp_path, parallel, idle,
                                                    peak_expected):
    running, peak, order = set(), [0], []

    def start(folder, name, text):
        running.add(name)
        peak[0] = max(peak[0], len(running))
        order.append(name)
        return Waiting()

    def finish(folder, name, process, files, t_end):
        running.remove(name)
        return [name]

    monkeypatch.setattr(delay_bench.spice, "start_run", start)
    monkeypatch.setattr(delay_bench, "finish", finish)
    monkeypatch.setattr(delay_bench.time, "sleep", lambda seconds: None)
    monkeypatch.setattr(delay_bench.spice, "idle_cores", lambda: idle)

    def job(name):
        return name, "", [f"{name}.dat"], T_END

    def then(name, waves):
        return [job(f"range{index}") for index in (1, 2, 3)] if name == "bound" else []

    options = {} if parallel is None else {"parallel": parallel}
    waves = delay_bench.run_jobs(tmp_path, [job("bound")], then, **options)
    assert order == ["bound", "range1", "range2", "range3"]
    assert sorted(waves) == ["bound", "range1", "range2", "range3"]
    assert peak[0] == peak_expected


def code_of(lines, volts):
    """The code that the control lines compute from node voltages."""
    values = {}
    for line in lines:
        name, expression = line.removeprefix("let ").split(" = ")
        expression = re.sub(r"v\(([\w.]+)\)", lambda match: repr(volts[match.group(1)]),
                            expression)
        values[name] = eval(expression, {}, dict(values))
    return values["code"]


def test_code_vector_weighs_each_node_by_its_pins():
    # three nodes for 94 pins: 40 high, 50 low and 4 at half the supply
    pins = [("xdut.u1", 40), ("xdut.u2", 50), ("xdut.u37", 4)]
    lines = delay_bench.code_vector(0.7, pins)
    volts = {"xdut.u1": 0.7, "xdut.u2": 0.0, "xdut.u37": 0.35}
    assert code_of(lines, volts) == pytest.approx(42)
    volts = {"xdut.u1": 0.0, "xdut.u2": 0.7, "xdut.u37": 0.7}
    assert code_of(lines, volts) == pytest.approx(54)


def test_code_vector_of_every_pin_counts_the_high_ones():
    lines = delay_bench.code_vector(0.7, SINGLE)
    volts = {f"u{unit}": 0.7 * (unit <= 37) for unit in range(1, delay_bench.UNITS + 1)}
    assert code_of(lines, volts) == pytest.approx(37)


def test_code_vector_groups_past_sixteen_nodes():
    pins = [(f"xdut.u{unit}", 2) for unit in range(1, 48)]
    lines = delay_bench.code_vector(0.7, pins)
    assert len(lines) == 4
    volts = {f"xdut.u{unit}": 0.7 * (unit > 40) for unit in range(1, 48)}
    assert code_of(lines, volts) == pytest.approx(14)


@pytest.mark.parametrize("pins", [[("xdut.u1", 93)], [("xdut.u1", 94), ("xdut.u2", 1)], []])
def test_code_vector_of_too_few_or_many_pins_fails(pins):
    with pytest.raises(RunError, match="not 94"):
        delay_bench.code_vector(0.7, pins)


def test_code_vector_written_with_counts():
    pins = [(f"xdut.u{unit}", 1 + unit % 2) for unit in range(1, 21)]
    pins[0] = ("xdut.u1", 2 + UNITS - sum(count for _, count in pins))
    lines = delay_bench.code_vector(0.7, pins)
    assert len(lines) == 3
    assert lines[0].startswith("let usum1 = 66*v(xdut.u1)+v(xdut.u2)+")
    assert lines[0].count("v(") == 16 and lines[1] == (
        "let usum17 = 2*v(xdut.u17)+v(xdut.u18)+2*v(xdut.u19)+v(xdut.u20)")
    assert lines[2] == "let code = (usum1+usum17)/0.700000"
    volts = {node: 0.7 * (node == "xdut.u2") for node, _ in pins}
    assert code_of(lines, volts) == pytest.approx(1)


def test_deck_uses_the_pin_nodes():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    runs = [([], "sweep.dat", delay_bench.VECTORS, 0.7)]
    text = delay_bench.deck(env, "test", [], T_END, runs, [("xdut.u5", 94)])
    assert "let usum1 = 94*v(xdut.u5)\n" in text
    assert "v(u1)" not in text
    assert "let usum1 = v(u1)+v(u2)" in delay_bench.deck(env, "test", [], T_END, runs, SINGLE)


def test_deck_prints_the_usage_after_each_run():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    runs = [([], "first.dat", delay_bench.VECTORS, 0.7),
            (["option temp=105"], "second.dat", delay_bench.VECTORS, 0.665)]
    lines = delay_bench.deck(env, "test", [], T_END, runs, SINGLE).splitlines()
    runs_at = [index for index, line in enumerate(lines) if line == "run"]
    assert len(runs_at) == 2
    for index in runs_at:
        assert lines[index + 1:index + 4] == [
            f"echo {delay_bench.RUN_END}", "rusage tranpoints traniter trantime",
            "let usum1 = " + "+".join(f"v(u{unit})" for unit in range(1, 17))]
    assert lines[runs_at[1] - 2:runs_at[1]] == ["destroy all", "option temp=105"]
    assert lines[-5].endswith("/0.665000")


# pins merged by rail

def range_schedule(first, last):
    return [(1e-9 * index, code) for index, code in enumerate(range(first, last + 1))]


def labels_of(rails):
    return {f"u{unit}": rail for rail, units in rails.items() for unit in units}


def test_rails_of_a_range():
    rails = delay_bench.pin_rails(range_schedule(36, 40), "p", held_first=True)
    assert list(rails) == [HIGH, LOW, "p37", "p38", "p39", "p40"]
    assert rails[HIGH] == list(range(1, 37)) and rails[LOW] == list(range(41, 95))
    assert rails["p37"] == [37] and rails["p40"] == [40]


def test_rails_of_a_run_up_from_the_middle():
    rails = delay_bench.pin_rails([(0.0, 26), (1e-9, 27), (2e-9, 28)], "drive")
    assert rails == {HIGH: list(range(1, 27)), "drive27": [27], "drive28": [28],
                     LOW: list(range(29, 95))}
    assert list(rails) == [HIGH, "drive27", "drive28", LOW]


def test_rails_of_a_run_down_hold_the_moving_units_apart():
    rails = delay_bench.pin_rails([(0.0, 63), (1e-9, 62), (2e-9, 61)], "drive")
    assert rails[HIGH] == list(range(1, 62))
    assert rails["drive62"] == [62] and rails["drive63"] == [63]
    assert rails[LOW] == list(range(64, 95))


def test_rails_of_the_first_and_last_ranges():
    rails = delay_bench.pin_rails(range_schedule(0, 3), "p", held_first=True)
    assert list(rails) == [LOW, "p1", "p2", "p3"]
    rails = delay_bench.pin_rails(range_schedule(90, 94), "p", held_first=True)
    assert list(rails) == [HIGH, "p91", "p92", "p93", "p94"]


def test_pins_that_move_together_share_a_rail():
    assert delay_bench.pin_rails([(0.0, 0), (1e-9, 94)], "p") == {"p1": list(range(1, 95))}
    rails = delay_bench.pin_rails([(0.0, 0), (1e-9, 47), (2e-9, 94)], "drive")
    assert rails == {"drive1": list(range(1, 48)), "drive48": list(range(48, 95))}
    rails = delay_bench.pin_rails([(0.0, 0), (1e-9, 24), (2e-9, 47), (3e-9, 71), (4e-9, 94)],
                                  "drive")
    assert [units[0] for units in rails.values()] == [1, 25, 48, 72]

    # a step up by three and back down by one, in both orders of the rails
    schedule = [(0.0, 10), (1e-9, 13), (2e-9, 12)]
    rails = delay_bench.pin_rails(schedule, "p", held_first=True)
    assert rails == {HIGH: list(range(1, 11)), LOW: list(range(14, 95)), "p11": [11, 12],
                     "p13": [13]}
    assert list(rails) == [HIGH, LOW, "p11", "p13"]
    assert list(delay_bench.pin_rails(schedule, "p")) == [HIGH, "p11", "p13", LOW]


@pytest.mark.parametrize("schedule", [[], [(0.0, 95)], [(0.0, 3), (1e-9, -1)]])
def test_rails_of_a_garbled_schedule_fail(schedule):
    with pytest.raises(RunError, match="not codes 0 to 94"):
        delay_bench.pin_rails(schedule, "p")


def merged_for(schedule, netlist=LINE, prefix="p", held_first=True):
    rails = delay_bench.pin_rails(schedule, prefix, held_first)
    return delay_bench.merged_dut(netlist, schedule, rails, {rail: rail for rail in rails})


def test_rail_sources_drive_each_rail_as_its_first_pin():
    schedule = range_schedule(36, 38)
    rails = delay_bench.pin_rails(schedule, "p", held_first=True)
    lines, nodes = delay_bench.rail_sources(schedule, rails, VDD, 5e-9)
    assert nodes == {HIGH: HIGH, LOW: LOW, "p37": "p37", "p38": "p38"}
    assert [line.split()[0] for line in lines] == ["vpin_high", "vpin_low", "vp37", "vp38"]
    assert lines[0] == "vpin_high pin_high 0 pwl(0.000000e+00 0.7000 6.000000e-09 0.7000)"
    assert lines[1] == "vpin_low pin_low 0 pwl(0.000000e+00 0.0000 6.000000e-09 0.0000)"
    # unit 38 rises at the second change
    assert lines[3].startswith("vp38 p38 0 pwl(0.000000e+00 0.0000 2.000000e-09 0.0000 "
                               "2.020000e-09 0.7000")


def test_merged_dut_lines():
    schedule = range_schedule(36, 38)
    lines, pins = merged_for(schedule)
    assert len(lines) == 2
    assert lines[1] == ("xdut ck ckb ckd ckdb vdd 0 pin_high pin_low p37 p38 "
                        + delay_bench.MERGED)
    assert "* units merged for codes 36 to 38\n" in lines[0]
    assert "rtie_u37 u37 p37 1000\n" in lines[0]
    assert "rtie_u61 u61 pin_low 500\n" in lines[0]
    assert sum(count for _, count in pins) == UNITS


def test_merged_dut_puts_each_rail_on_its_node():
    schedule = [(0.0, 0), (1e-9, 47), (2e-9, 94)]
    rails = delay_bench.pin_rails(schedule, "drive")
    lines, _ = delay_bench.merged_dut(LINE, schedule, rails, {"drive48": "g94", "drive1": "g47"})
    assert lines[1] == f"xdut ck ckb ckd ckdb vdd 0 g47 g94 {delay_bench.MERGED}"
    assert "* units merged for codes 0 to 94\n" in lines[0]


def pins_high(schedule, code):
    """Pins high at a code of schedule, counted from the merged line's pin nodes."""
    labels = labels_of(delay_bench.pin_rails(schedule, "p"))
    high = {f"u{unit}" for unit in range(1, code + 1)}
    count = 0
    for node, weight in merged_for(schedule)[1]:
        pin = node.removeprefix("xdut.")
        # every pin of a node's group sits on its rail, at the level of the node's own pin
        group = [other for other, rail in labels.items() if rail == labels[pin]]
        assert all((other in high) == (pin in high) for other in group)
        count += weight * (pin in high)
    return count


@pytest.mark.parametrize("first, last", [(0, 18), (36, 52), (82, 94), (0, 94)])
def test_pin_nodes_count_the_code(first, last):
    schedule = range_schedule(first, last)
    for code in (first, (first + last) // 2, last):
        assert pins_high(schedule, code) == code


def test_pin_nodes_of_a_range():
    nodes = dict(merged_for(range_schedule(36, 52))[1])
    # stage 13 holds unit 13 high, 37 alone, 61 and 85 low
    assert nodes["xdut.u13"] == 1
    assert nodes["xdut.u37"] == 1
    assert nodes["xdut.u61"] == 2
    assert "xdut.u85" not in nodes
    # stage 1 holds units 1 and 25 high, 49 alone and 73 low
    assert (nodes["xdut.u1"], nodes["xdut.u49"], nodes["xdut.u73"]) == (2, 1, 1)
    assert sum(nodes.values()) == UNITS


def test_pin_nodes_of_a_run_up_from_the_middle():
    nodes = dict(merged_for([(0.0, 26), (1e-9, 47)], prefix="drive", held_first=False)[1])
    # units 1 and 25 sit on stage 1 and stay high, 26 on stage 2 with 2, 27 moves alone
    assert nodes["xdut.u1"] == 2 and nodes["xdut.u2"] == 2 and nodes["xdut.u3"] == 1
    assert nodes["xdut.u27"] == 1 and nodes["xdut.u47"] == 1
    # units 48, 72 on stage 24, and 49, 73 on stage 1, stay low
    assert nodes["xdut.u48"] == 2 and nodes["xdut.u49"] == 2 and nodes["xdut.u71"] == 1
    assert len(nodes) == 24 + 21 + 24
    assert sum(nodes.values()) == UNITS


def test_pin_nodes_of_the_pre_runs():
    pins = merged_for([(0.0, 0), (1e-9, 94)])[1]
    assert len(pins) == 24
    assert dict(pins)["xdut.u1"] == 4
    assert dict(pins)["xdut.u24"] == 3
    pins = dict(merged_for([(0.0, 0), (1e-9, 47), (2e-9, 94)], prefix="drive")[1])
    assert len(pins) == 48
    assert pins["xdut.u24"] == 1 and pins["xdut.u48"] == 2 and pins["xdut.u71"] == 1


def test_merged_dut_of_a_line_with_another_unit():
    # unit 40 of its own subcircuit, as in a line with one unit switched by p devices
    text = LINE.replace(".subckt delay_stage", """.subckt delay_unit_p a b u vdd vss
Nsa a u ca vdd pmos_slvt nfin=3
Nca vss ca vss vss nmos_slvt nfin=10
Nsb b u cb vdd pmos_slvt nfin=3
Ncb vss cb vss vss nmos_slvt nfin=10
.ends delay_unit_p

.subckt delay_stage""", 1).replace("xu40 a16 b16 u40 vss delay_unit",
                                   "xu40 a16 b16 u40 vdd vss delay_unit_p", 1)
    for schedule in ([(0.0, 0), (1e-9, 94)], range_schedule(20, 30)):
        lines, pins = merged_for(schedule, text)
        assert dict(pins)["xdut.u40"] == 1
        assert "xu40 a16 b16 u40 vdd vss delay_unit_p_x1" in lines[0]
        assert sum(count for _, count in pins) == UNITS


@pytest.mark.parametrize("old, new, message", [
    (".subckt delay_line ", ".subckt delay_lines ", "no subcircuit delay_line"),
    ("+ ckd ckdb vdd vss", "+ ckdb ckd vdd vss", "has ports"),
    ("xu7 a7 b7 u7 vss delay_unit\n", "", "pins with no unit"),
])
def test_merged_dut_of_a_bad_line_fails(old, new, message):
    assert old in LINE
    with pytest.raises(RunError, match=message):
        merged_for(range_schedule(36, 40), LINE.replace(old, new, 1))
