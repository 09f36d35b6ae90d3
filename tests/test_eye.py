import subprocess
import sys

import numpy as np
import pytest

from golane.eye import Segment, eye, fold
from golane.prbs import prbs7
from golane.stimulus import pwl_points

UI = 64e-12
T0 = 3 * UI
HIGH = 0.35
REF = HIGH / 2
BITS = prbs7(127)
# a zero with a one on each side
LONE_ZERO = next(k for k in range(1, 126) if BITS[k - 1:k + 2].tolist() == [1, 0, 1])


def waveform(rise=16e-12, shift=0.0, bits=BITS):
    t = np.arange(int((T0 + (len(bits) + 4) * UI) / 0.25e-12) + 1) * 0.25e-12
    times, levels = pwl_points(bits, UI, T0, rise, 0.0, HIGH)
    return t, np.interp(t, times + shift, levels)


def bump(t, v, size):
    start = T0 + LONE_ZERO * UI
    return v + size * ((t >= start) & (t < start + UI))


def glitch(t, v, phase):
    start = T0 + LONE_ZERO * UI + phase
    return v + np.interp(t, [start - 2e-12, start, start + 2e-12], [0, 0.05, 0], left=0, right=0)


def test_clean_eye():
    result = eye(*waveform(), REF, UI, BITS, T0)
    assert result.height == pytest.approx(HIGH, abs=1e-12)
    assert result.width_ui == 1.0
    assert result.centre == pytest.approx(UI / 2, abs=1e-16)


@pytest.mark.parametrize("rise", [16e-12, 32e-12])
def test_ramp_sets_opening_near_crossing(rise):
    result = eye(*waveform(rise), REF, UI, BITS, T0)
    first_phase = 2 * 64
    assert result.opening[first_phase] == pytest.approx(2 * HIGH * 0.5e-12 / rise, rel=1e-9)


# the raised zero crosses ref rise/4 into its UI, so each side of it closes by rise/4
@pytest.mark.parametrize("rise, width", [(16e-12, 56 / 64), (32e-12, 48 / 64)])
def test_raised_zero_closes_by_ramp(rise, width):
    t, v = waveform(rise)
    result = eye(t, bump(t, v, HIGH / 4), REF, UI, BITS, T0)
    assert result.height == pytest.approx(HIGH * 3 / 4, abs=1e-12)
    assert result.width_ui == width
    assert result.centre == pytest.approx(UI / 2, abs=1e-16)


def test_inverted_eye_is_closed():
    t, v = waveform()
    result = eye(t, HIGH - v, REF, UI, BITS, T0)
    assert result.height == pytest.approx(-HIGH, abs=1e-12)
    assert result.width_ui == 0


def test_offset_keeps_height_and_narrows_width():
    t, v = waveform()
    v = bump(t, v, 0.03)
    reference = eye(t, v, REF, UI, BITS, T0)
    assert reference.height == pytest.approx(HIGH - 0.03, abs=1e-12)
    assert reference.width_ui == 62 / 64

    # against ref the raised zero now crosses 3.7 ps into its UI instead of 1.4 ps
    offset = eye(t, v + 0.05, REF, UI, BITS, T0)
    assert offset.height == pytest.approx(reference.height, abs=1e-12)
    assert offset.width_ui == 56 / 64

    common = 0.02 * np.sin(2 * np.pi * 1.3e9 * t)
    moved = eye(t, v + common, REF + common, UI, BITS, T0)
    assert moved.height == pytest.approx(reference.height, abs=1e-12)
    assert moved.width_ui == reference.width_ui
    assert moved.centre == pytest.approx(reference.centre, abs=1e-16)


def test_noise_on_a_one_and_a_zero():
    t, v = waveform()
    one = T0 + int(np.flatnonzero(BITS)[3]) * UI
    v = v - 0.04 * ((t >= one) & (t < one + UI))
    assert eye(t, v, REF, UI, BITS, T0).height == pytest.approx(HIGH - 0.04, abs=1e-12)
    assert eye(t, bump(t, v, 0.01), REF, UI, BITS, T0).height == pytest.approx(HIGH - 0.05, abs=1e-12)


@pytest.mark.parametrize("phase, centre", [(20e-12, 39e-12), (44e-12, 25e-12)])
def test_best_is_widest_run(phase, centre):
    t, v = waveform()
    result = eye(t, glitch(t, v, phase), REF, UI, BITS, T0)
    assert result.centre == pytest.approx(centre, abs=1e-16)
    assert result.height == pytest.approx(HIGH, abs=1e-12)


@pytest.mark.parametrize("shift", [UI, -UI, UI / 2, 2 * UI])
def test_latency_search_finds_shift(shift):
    result = eye(*waveform(shift=shift), REF, UI, BITS, T0)
    assert result.centre == pytest.approx(UI / 2 + shift, abs=1e-16)
    assert result.height == pytest.approx(HIGH, abs=1e-12)
    assert result.width_ui == 1.0


def test_eye_off_the_search_fails():
    t, v = waveform(shift=2.5 * UI)
    with pytest.raises(ValueError, match="widen search"):
        eye(t, bump(t, v, 0.1), REF, UI, BITS, T0)


def test_bad_input_fails():
    t, v = waveform()
    with pytest.raises(ValueError, match="at least 16"):
        eye(t, v, REF, UI, BITS[:15], T0)
    with pytest.raises(ValueError, match="both"):
        eye(t, v, REF, UI, np.ones(32), T0)
    with pytest.raises(ValueError, match="outside"):
        eye(t, v, REF, UI, BITS, UI)
    with pytest.raises(ValueError, match="outside"):
        eye(t, v, REF, UI, BITS, T0, search=range(0, 6))
    with pytest.raises(ValueError, match="not finite"):
        eye(t, np.where(t > 1e-9, np.nan, v), REF, UI, BITS, T0)
    with pytest.raises(ValueError, match="shape"):
        eye(t, v, np.full(10, REF), UI, BITS, T0)
    with pytest.raises(ValueError, match="consecutive"):
        eye(t, v, REF, UI, BITS, T0, search=[0, 2])


def test_fold_takes_the_worst_of_every_segment():
    t, v = waveform()
    clean = Segment(t, v, REF, BITS, T0)
    raised = Segment(t, bump(t, v, HIGH / 4), REF, BITS, T0)
    for segments in ([clean, raised], [raised, clean]):
        result = fold(segments, UI)
        assert result.height == pytest.approx(HIGH * 3 / 4, abs=1e-12)
        assert result.width_ui == 56 / 64


def test_fold_aligns_each_segment_on_its_own_start():
    t, v = waveform()
    shifted = Segment(*waveform(shift=UI), REF, BITS, T0 + UI)
    result = fold([Segment(t, v, REF, BITS, T0), shifted], UI)
    assert result.height == pytest.approx(HIGH, abs=1e-12)
    assert result.width_ui == 1.0
    assert result.centre == pytest.approx(UI / 2, abs=1e-16)

    # the same segment read one UI off closes the eye
    wrong = Segment(*waveform(shift=UI), REF, BITS, T0)
    assert fold([Segment(t, v, REF, BITS, T0), wrong], UI, search=range(-1, 2)).width_ui == 0


def test_fold_over_more_bits_sees_more():
    t, v = waveform()
    late = T0 + 100 * UI
    v = v + 0.06 * ((t >= late) & (t < late + UI)) * (BITS[100] == 0)
    v = v - 0.06 * ((t >= late) & (t < late + UI)) * (BITS[100] == 1)
    assert eye(t, v, REF, UI, BITS[:64], T0).height == pytest.approx(HIGH, abs=1e-12)
    assert eye(t, v, REF, UI, BITS, T0).height == pytest.approx(HIGH - 0.06, abs=1e-12)


def test_fold_needs_segments():
    with pytest.raises(ValueError, match="at least one"):
        fold([], UI)


def write_wrdata(path, t, columns):
    names = ["time", *columns]
    rows = np.column_stack([t, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def run_plot(*arguments):
    return subprocess.run([sys.executable, "scripts/plot_eye.py", *arguments], capture_output=True, text=True)


def test_plot_eye(scratch):
    t, v = waveform(rise=20e-12)
    write_wrdata(scratch / "eye_wave.txt", t[::4], {"v(xin)": bump(t, v, 0.02)[::4], "v(ref)": np.full(len(t[::4]), REF)})
    (scratch / "eye_bits.txt").write_text("".join(map(str, BITS)) + "\n")
    png = scratch / "eye.png"
    png.unlink(missing_ok=True)
    run = run_plot(str(scratch / "eye_wave.txt"), "--node", "v(xin)", "--ref", "v(ref)",
                   "--bits", str(scratch / "eye_bits.txt"), "--t-first", str(T0), "--ui", str(UI),
                   "--run", "synthetic eye, no simulation", "-o", str(png))
    assert run.returncode == 0, run.stderr
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < 80_000

    run = run_plot(str(scratch / "eye_wave.txt"), "--node", "v(missing)", "--ref", "0.175",
                   "--prbs7", "127", "--t-first", str(T0), "--ui", str(UI), "--run", "x", "-o", str(png))
    assert run.returncode != 0 and "no vector v(missing)" in run.stderr
