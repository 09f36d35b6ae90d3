import importlib.util

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("phase_detector", ROOT / "benches/phase_detector.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = bench.UI
LENGTH = len(bench.PATTERN)
DELAY = 59.7e-12
FIRST_DECISION = 1.886e-9


def runs(clock_phase=0.37):
    rising = 1.0e-9 + clock_phase * UI + 2 * UI * np.arange(10)
    return bench.plan((DELAY, 0.41, 6.7e9), (rising, FIRST_DECISION, 1.65e-9))


def test_point_runs_share_their_timing():
    found = runs()
    assert [run.name for run in found] == ["points0", "points1", "points2"]
    for run in found:
        assert run.window == pytest.approx((FIRST_DECISION + 8 * UI,
                                            FIRST_DECISION + 8 * UI + LENGTH * UI))
        assert run.stop == pytest.approx(FIRST_DECISION + LENGTH * UI + 0.1e-9)
        assert run.head == found[0].head
        assert run.span == pytest.approx((run.grid + DELAY, run.grid + DELAY + LENGTH * UI))
        assert run.starts[run.head] == pytest.approx(run.grid)
        assert np.diff(run.starts) == pytest.approx(UI)


def test_points_sit_at_their_phases():
    found = runs()
    assert bench.POINTS[1][0] == 0
    for run, (offset, word_phase) in zip(found, bench.POINTS):
        # a later clock phase is a data grid earlier against the same clock
        assert (run.grid - found[1].grid) / UI == pytest.approx(-offset)
        assert run.word_phase == word_phase


@pytest.mark.parametrize("clock_phase", [0.05, 0.37, 0.95])
def test_settle_leads_into_the_point(clock_phase):
    for run, (_, word_phase) in zip(runs(clock_phase), bench.POINTS):
        first = bench.FIRST_BIT[word_phase]
        index = (first - run.head + np.arange(run.bits.size)) % LENGTH
        assert np.array_equal(run.bits, bench.PATTERN[index])
        assert np.array_equal(run.bits[run.head:run.head + LENGTH],
                              np.roll(bench.PATTERN, -first))
        assert run.bits.size == run.head + LENGTH + 8
        assert run.starts[-1] > run.span[1] - DELAY


def receiver_wave(pad_mean=0.19, x_mean=0.31, stop=8e-9):
    t = np.linspace(0.0, stop, 4801)
    swing = 0.17 * np.sign(np.sin(2 * np.pi * 6e9 * t))
    # a start-up that has died out before the averaging window
    settling = 0.1 * np.exp(-t / 0.5e-9)
    return {"time": t, "v(padc_rx)": pad_mean + swing, "v(xckrx.x)": x_mean + swing + settling}


def test_receiver_start_is_the_settled_charge():
    assert bench.receiver_start(receiver_wave()) == ".ic v(xckrx.x)=0.120000"
    assert bench.receiver_start(receiver_wave(0.31, 0.19)) == ".ic v(xckrx.x)=-0.120000"


def test_receiver_start_needs_both_nodes_and_a_whole_window():
    wave = receiver_wave()
    del wave["v(padc_rx)"]
    with pytest.raises(bench.detector.DetectorError):
        bench.receiver_start(wave)
    with pytest.raises(bench.detector.DetectorError):
        bench.receiver_start(receiver_wave(stop=0.5e-9))


class Ending:
    def __init__(self, running, polls=3):
        self.running, self.polls = running, polls

    def poll(self):
        self.polls -= 1
        if self.polls > 0:
            return None
        self.running.discard(self)
        return 0

    def kill(self):
        pass

    def wait(self):
        return 0


@pytest.mark.parametrize("idle, peak_expected", [(8, 3), (0, bench.KEEP)])
def test_point_runs_beyond_keep_start_only_on_idle_cores(monkeypatch, idle, peak_expected):
    running, peak, started = set(), [0], []

    def start(folder, name, text):
        process = Ending(running)
        running.add(process)
        peak[0] = max(peak[0], len(running))
        started.append(name)
        return process

    monkeypatch.setattr(bench, "start", start)
    monkeypatch.setattr(bench, "judge", lambda folder, name, code, stop: (name, code))
    monkeypatch.setattr(bench.spice, "idle_cores", lambda: idle)
    monkeypatch.setattr(bench.time, "sleep", lambda seconds: None)
    decks = {f"points{index}": ("", 1e-9) for index in range(3)}
    found = bench.run_together(None, decks)
    assert started == ["points0", "points1", "points2"]
    assert found == {name: (name, 0) for name in decks}
    assert peak[0] == peak_expected
