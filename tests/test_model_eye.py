import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from golane import model_eye
from golane.model_eye import ModelEyeError, Stream

ROOT = Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "model_params_known"

# the known folder's pulse: 300 mV from grid step 132 to 220 after launch, crossing 150 mV at
# step 126, on a 0.83333 ps grid; no crosstalk, no ripple
GRID = 0.83333
UI = 83.333


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_eye.build(tmp_path_factory.mktemp("model_eye"))


def variant(folder, model=None, xtalk=None):
    shutil.copytree(KNOWN, folder)
    if model:
        lines = []
        for line in (folder / "model.txt").read_text().splitlines():
            key = line.split()[0]
            lines.append(f"{key} {model[key]}" if key in model else line)
        (folder / "model.txt").write_text("\n".join(lines) + "\n")
    if xtalk is not None:
        (folder / "xtalk_mv.txt").write_text("".join(f"{value}\n" for value in xtalk))
    return folder


def level(program, params, streams, time_ps, folder):
    t, v = model_eye.line_voltage(program, params, streams, time_ps, time_ps + 1.0, folder)
    return float(v[0])


def test_one_bit_is_the_pulse(program, tmp_path):
    own = [Stream("own", 0.0, [1] + [0] * 20)]
    assert level(program, KNOWN, own, 150 * GRID, tmp_path) == pytest.approx(300, abs=1e-3)
    assert level(program, KNOWN, own, 126 * GRID, tmp_path) == pytest.approx(150, abs=0.5)
    assert level(program, KNOWN, own, 110 * GRID, tmp_path) == pytest.approx(0, abs=1e-3)


def test_a_later_launch_moves_the_pulse_later(program, tmp_path):
    own = [Stream("own", 100.0, [1] + [0] * 20)]
    assert level(program, KNOWN, own, 150 * GRID, tmp_path) == pytest.approx(0, abs=1e-3)
    assert level(program, KNOWN, own, 100 + 150 * GRID, tmp_path) == pytest.approx(300, abs=1e-3)


def test_consecutive_ones_add(program, tmp_path):
    # at grid step 228 bit 0's pulse has fallen to 100 mV and bit 1's (100 steps later) has
    # risen to 200 mV
    pair = [Stream("own", 0.0, [1, 1] + [0] * 20)]
    single = [Stream("own", 0.0, [1, 0] + [0] * 20)]
    assert level(program, KNOWN, single, 228 * GRID, tmp_path) == pytest.approx(100, abs=0.5)
    assert level(program, KNOWN, pair, 228 * GRID, tmp_path) == pytest.approx(300, abs=0.5)


def test_each_neighbour_adds_its_step(program, tmp_path):
    # a 10 mV step response 12 grid steps after the aggressor's edge
    params = variant(tmp_path / "params", xtalk=[0.0] * 12 + [10.0] * 289)
    quiet = Stream("own", 0.0, [0] * 20)
    edge = [0] + [1] * 19
    one = [quiet, Stream("left", 0.0, edge)]
    both = one + [Stream("right", 0.0, edge)]
    assert level(program, params, one, 50.0, tmp_path) == pytest.approx(0, abs=1e-3)
    assert level(program, params, one, 200.0, tmp_path) == pytest.approx(10, abs=1e-3)
    assert level(program, params, both, 200.0, tmp_path) == pytest.approx(20, abs=1e-3)


def test_ripple_scales_the_own_pulse(program, tmp_path):
    params = variant(tmp_path / "params", model={"ripple_mv_pp": 70, "ripple_mhz": 1000})
    time_ps = 150 * GRID
    phase = math.pi / 2 - 2 * math.pi * 1e-3 * time_ps
    text = model_eye.stimulus_text([Stream("own", 0.0, [1] + [0] * 20)], time_ps, time_ps + 1,
                                   ripple_phase_rad=phase)
    stimulus = tmp_path / "ripple.txt"
    stimulus.write_text(text)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={params}",
                           f"+stimulus={stimulus}"], capture_output=True, text=True)
    t, v = model_eye.parse(done.stdout, done.returncode)
    assert v[0] == pytest.approx(300 * (1 + 35 / 700), abs=1e-2)


def test_a_stream_too_short_for_the_time_fails(program, tmp_path):
    with pytest.raises(ModelEyeError):
        model_eye.line_voltage(program, KNOWN, [Stream("own", 0.0, [1, 0, 1])], 1000.0, 1010.0,
                               tmp_path)


def test_a_garbled_stimulus_fails(program, tmp_path):
    stimulus = tmp_path / "garbled.txt"
    stimulus.write_text("from_ps 0\nto_ps 10\nstep_ps 1\nstream own 0 0120\n")
    done = subprocess.run(["vvp", "-n", str(program), f"+params={KNOWN}",
                           f"+stimulus={stimulus}"], capture_output=True, text=True)
    with pytest.raises(ModelEyeError):
        model_eye.parse(done.stdout, done.returncode)


def test_a_missing_folder_fails(program, tmp_path):
    with pytest.raises(ModelEyeError):
        model_eye.line_voltage(program, tmp_path / "nothing", [Stream("own", 0.0, [1, 0] * 10)],
                               0.0, 10.0, tmp_path)


def test_stream_names_are_checked():
    with pytest.raises(ModelEyeError):
        model_eye.stimulus_text([Stream("left", 0.0, [1, 0])], 0.0, 1.0)
    with pytest.raises(ModelEyeError):
        model_eye.stimulus_text([Stream("own", 0.0, [1]), Stream("own", 0.0, [0])], 0.0, 1.0)


def test_parse_checks_the_count():
    assert model_eye.parse("1.0 2.0\n2.0 3.0\npoints 2\n")[1] == pytest.approx(np.array([2.0, 3.0]))
    with pytest.raises(ModelEyeError):
        model_eye.parse("1.0 2.0\npoints 2\n")
    with pytest.raises(ModelEyeError):
        model_eye.parse("1.0 x\n2.0 3.0\npoints 2\n")
    with pytest.raises(ModelEyeError):
        model_eye.parse("1.0 2.0\n2.0 3.0\n")


def test_the_pulse_peak_time(tmp_path):
    assert model_eye.pulse_peak_ps(KNOWN) == pytest.approx(132 * GRID, abs=1e-6)
