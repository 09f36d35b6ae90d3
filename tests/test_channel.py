import re
import shutil

import numpy as np
import pytest

from golane.channel import (ChannelError, crosstalk_peak, extreme, far_end_pulse, loss_db, main,
                            measure, pulse_error_pct, read_columns, s21)

CORNER_HZ = 6e9
TAU = 1 / (2 * np.pi * CORNER_HZ)


def one_pole(frequency, corner=CORNER_HZ):
    return 1 / (1 + 1j * frequency / corner)


def trapezoid(time, start, edge, flat, tau=None):
    """Unit pulse with linear edges, or its response through a one-pole of time constant tau."""
    def ramp(t):
        t = np.maximum(t, 0)
        if tau is None:
            return t / edge
        return (t - tau * (1 - np.exp(-t / tau))) / edge

    corners = [(start, 1), (start + edge, -1), (start + edge + flat, -1), (start + 2 * edge + flat, 1)]
    return sum(sign * ramp(time - at) for at, sign in corners)


def bench_folder(tmp_path, cases, ac="channel_ac_one_pole.txt"):
    shutil.copy(cases / ac, tmp_path / "channel_ac.txt")
    shutil.copy(cases / "channel_pulse_one_pole.txt", tmp_path / "channel_pulse.txt")
    shutil.copy(cases / "channel_crosstalk_steps.txt", tmp_path / "channel_crosstalk.txt")
    return tmp_path


# s21 and loss

def test_s21_is_twice_far_end_over_source():
    source = np.array([1.0, 2.0, 0.5j])
    far = np.array([0.5, 0.5, 0.25j])
    assert np.allclose(s21(far, source), [1.0, 0.5, 1.0])


def test_loss_of_one_pole():
    frequency = np.arange(0, 20.01e9, 0.5e9)
    assert loss_db(frequency, one_pole(frequency)) == pytest.approx(3.0103, abs=1e-3)
    assert loss_db(frequency, one_pole(frequency, 3e9)) == pytest.approx(6.9897, abs=1e-3)


def test_loss_is_linear_in_db_between_points():
    frequency = np.array([0, 5e9, 7e9])
    transfer = 10 ** (-np.array([0, 2.0, 6.0]) / 20)
    assert loss_db(frequency, transfer) == pytest.approx(4.0)


def test_loss_needs_grid_to_reach_6_ghz():
    frequency = np.arange(0, 5.01e9, 0.5e9)
    with pytest.raises(ChannelError, match="does not reach"):
        loss_db(frequency, one_pole(frequency))


# pulse from s21

def test_pulse_through_one_pole_matches_closed_form():
    time = np.arange(0, 1e-9, 0.5e-12)
    source = 0.7 * trapezoid(time, 20e-12, 10e-12, 73.33e-12)
    frequency = np.arange(0, 1e12 + 1, 0.25e9)
    far = far_end_pulse(frequency, one_pole(frequency), time, source)
    expected = 0.35 * trapezoid(time, 20e-12, 10e-12, 73.33e-12, tau=TAU)
    assert np.max(np.abs(far - expected)) < 0.005 * expected.max()


def test_pure_delay_halves_and_moves_later():
    time = np.arange(0, 1e-9, 1e-12)
    source = trapezoid(time, 100e-12, 20e-12, 60e-12)
    frequency = np.fft.rfftfreq(4 * len(time), 1e-12)
    far = far_end_pulse(frequency, np.exp(-2j * np.pi * frequency * 50e-12), time, source)
    expected = 0.5 * trapezoid(time, 150e-12, 20e-12, 60e-12)
    assert np.max(np.abs(far - expected)) < 1e-3


def test_pulse_needs_uniform_time_grid():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    frequency = np.arange(0, 10e9, 1e9)
    with pytest.raises(ChannelError, match="uniform"):
        far_end_pulse(frequency, one_pole(frequency), time, np.ones(4))


def test_pulse_needs_a_waveform():
    frequency = np.arange(0, 10e9, 1e9)
    with pytest.raises(ChannelError, match="empty"):
        far_end_pulse(frequency, one_pole(frequency), [], [])


# worst of several

@pytest.mark.parametrize("error, percent", [
    ([0, 0.02, 0, -0.006, 0], 5.0),
    ([0, -0.006, 0, 0.02, 0], 5.0),
    ([0, -0.03, 0, 0.01, 0], 7.5),
    ([0, 0.01, 0, -0.03, 0], 7.5),
])
def test_pulse_error_takes_largest_difference(error, percent):
    measured = np.array([0.0, 0.2, 0.4, 0.1, 0.0])
    assert pulse_error_pct(measured, measured + np.array(error)) == pytest.approx(percent)


@pytest.mark.parametrize("waveform, peak", [
    ([0, 0.01, -0.02, 0], -0.02),
    ([0, -0.02, 0.01, 0], -0.02),
    ([0, -0.01, 0.02, 0], 0.02),
    ([0, 0.02, -0.01, 0], 0.02),
])
def test_extreme_keeps_sign_of_largest(waveform, peak):
    assert extreme(waveform) == pytest.approx(peak)


def test_crosstalk_scales_to_launched_swing():
    victim = [0, 0.005, -0.002, 0]
    assert crosstalk_peak(victim, [0, 0.35, 0.7, 0.7]) == pytest.approx(0.005)
    assert crosstalk_peak(victim, [0, 0.35, 0.35, 0.35]) == pytest.approx(0.010)
    with pytest.raises(ChannelError, match="step"):
        crosstalk_peak(victim, [0.7, 0.7, 0.7, 0.7])


# files

@pytest.mark.parametrize("name", [
    "channel_ac_missing.txt",
    "channel_ac_no_source.txt",
    "channel_ac_garbled.txt",
    "channel_ac_text.txt",
])
def test_bad_ac_file_fails(cases, name):
    with pytest.raises(ChannelError, match=re.escape(name)):
        read_columns(cases / name, ["frequency", "v(vfar)", "v(vsource)"])


def test_empty_waveform_fails(cases):
    with pytest.raises(ChannelError, match="channel_pulse_empty.txt"):
        read_columns(cases / "channel_pulse_empty.txt", ["time", "v(vsource)", "v(vfar)"])


def test_measure_known_channel(cases):
    figures = measure(cases / "channel_ac_one_pole.txt", cases / "channel_pulse_one_pole.txt",
                      cases / "channel_crosstalk_steps.txt")
    time = np.arange(0, 0.5e-9 + 1e-15, 2e-12)
    peak = 0.35 * trapezoid(time, 20e-12, 30e-12, 53.33e-12, tau=TAU).max()
    assert figures["loss_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["pulse_error_pct"] < 0.5
    assert figures["pulse_peak_mv"] == pytest.approx(1e3 * peak, abs=0.01)
    assert figures["next_mv"] == pytest.approx(14.0, abs=0.01)
    assert figures["fext_mv"] == pytest.approx(-8.32, abs=0.01)


def test_main_prints_figures(tmp_path, cases, capsys):
    assert main([str(bench_folder(tmp_path, cases))]) == 0
    assert "loss_db = 3.01" in capsys.readouterr().out


def test_main_fails_on_short_grid(tmp_path, cases, capsys):
    assert main([str(bench_folder(tmp_path, cases, "channel_ac_short.txt"))]) == 1
    assert "does not reach" in capsys.readouterr().err


def test_main_fails_without_files(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "channel_ac.txt" in capsys.readouterr().err
