import shutil
import subprocess

import numpy as np
import pytest

from golane.spice import read_wrdata, sample
from golane.stimulus import pwl, pwl_points, write_pwl_file

STREAM = dict(bits=[1, 0, 0, 1, 1], ui=100e-12, t0=50e-12, rise=20e-12, low=0.0, high=0.35)


def test_points_at_known_edges():
    times, levels = pwl_points(**STREAM)
    assert np.allclose(times * 1e12, [0, 40, 60, 140, 160, 340, 360, 550])
    assert levels.tolist() == [0, 0, 0.35, 0.35, 0, 0, 0.35, 0.35]


def test_levels_at_bit_centres_and_boundaries():
    times, levels = pwl_points(**STREAM)
    centres = 50e-12 + (np.arange(5) + 0.5) * 100e-12
    assert sample(times, levels, centres).tolist() == [0.35, 0, 0, 0.35, 0.35]
    assert np.allclose(sample(times, levels, [50e-12, 150e-12, 155e-12]), [0.175, 0.175, 0.0875])


def test_text_of_source():
    assert pwl(**STREAM) == ("pwl(0 0 4e-11 0 6e-11 0.35 1.4e-10 0.35\n"
                             "+ 1.6e-10 0 3.4e-10 0 3.6e-10 0.35 5.5e-10 0.35)")


def test_stream_starting_high_at_half_edge():
    times, levels = pwl_points([1, 1], 100e-12, 10e-12, 20e-12, 0.1, 0.3)
    assert np.allclose(times * 1e12, [0, 20, 210])
    assert levels.tolist() == [0.1, 0.3, 0.3]


def test_file_matches_text(scratch):
    path = write_pwl_file(scratch / "stimulus.txt", **STREAM)
    table = np.loadtxt(path)
    times, levels = pwl_points(**STREAM)
    assert np.allclose(table[:, 0], times, rtol=1e-11, atol=0)
    assert np.array_equal(table[:, 1], levels)


@pytest.mark.parametrize("change, message", [
    (dict(rise=100e-12), "rise"),
    (dict(rise=0.0), "rise"),
    (dict(t0=5e-12), "half an edge"),
    (dict(bits=[]), "at least one"),
    (dict(bits=[0, 2]), "not a bit"),
    (dict(high=0.0), "equal"),
    (dict(ui=float("nan")), "finite"),
])
def test_bad_stream_fails(change, message):
    with pytest.raises(ValueError, match=message):
        pwl(**{**STREAM, **change})


def test_ngspice_reads_both(scratch):
    assert shutil.which("ngspice"), "ngspice is needed to check the stimulus"
    write_pwl_file(scratch / "stimulus.txt", **STREAM)
    deck = scratch / "stimulus.sp"
    deck.write_text(f"""stimulus check
vtext text 0 {pwl(**STREAM)}
rtext text 0 1k
afile %v([file]) source
.model source filesource (file="stimulus.txt" amploffset=[0] amplscale=[1])
rfile file 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 600p
wrdata stimulus_out.txt v(text) v(file)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True, text=True)
    assert run.returncode == 0 and "rror" not in run.stdout + run.stderr, run.stdout + run.stderr
    data = read_wrdata(scratch / "stimulus_out.txt")
    probes = np.array([20, 50, 100, 155, 250, 345, 500]) * 1e-12
    expected = [0, 0.175, 0.35, 0.0875, 0, 0.0875, 0.35]
    for name in ("v(text)", "v(file)"):
        assert np.allclose(sample(data["time"], data[name], probes), expected, atol=1e-6), name
