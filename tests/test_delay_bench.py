import re
import shutil

import pytest

from golane import delay_bench
from golane.delay_bench import EDGE, RunError

T_END = 200e-12  # of wrdata_tran.txt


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
    text = " ".join(delay_bench.code_vector(0.7))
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
    lines = delay_bench.code_vector(0.7)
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


def test_deck_uses_the_pin_nodes():
    env = {"header": "header.spice", "netlist": "cells.spice"}
    runs = [([], "sweep.dat", delay_bench.VECTORS, 0.7)]
    text = delay_bench.deck(env, "test", [], T_END, runs, [("xdut.u5", 94)])
    assert "let usum1 = 94*v(xdut.u5)\n" in text
    assert "v(u1)" not in text
    assert "let usum1 = v(u1)+v(u2)" in delay_bench.deck(env, "test", [], T_END, runs)
