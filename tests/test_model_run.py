import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from golane import model_run
from golane.model_run import ModelError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
KNOWN = ROOT / "tests" / "cases" / "model_params_known"


def trapezoid(rise_mv_per_ps, step_ps=1.0):
    # flat for 10 ps, then up at the given slope to 100 mV, flat, and down
    up = np.arange(0, 100, rise_mv_per_ps * step_ps)
    return np.concatenate([np.zeros(10), up, np.full(15, 100.0), up[::-1], np.zeros(40)])


@pytest.mark.parametrize("slope", [10.0, 5.0])
def test_edge_slope_of_a_known_step(slope):
    assert model_run.edge_slope(trapezoid(slope), 1.0, 80.0, 30.0, 40.0) == pytest.approx(slope)


def test_edge_slope_counts_the_later_bits():
    # a pulse too small to cross alone reaches the level with the bits after it
    pulse = 0.4 * trapezoid(10.0)
    assert model_run.edge_slope(pulse, 1.0, 80.0, 30.0, 10.0) > 0


@pytest.mark.parametrize("pulse, step, vref, ui", [
    (trapezoid(10.0), 1.0, 80.0, 10.5),
    (-trapezoid(10.0), 1.0, 80.0, 10.0),
    (np.array([0.0, 1.0]), 1.0, 80.0, 1.0),
])
def test_edge_slope_rejects_what_it_cannot_read(pulse, step, vref, ui):
    with pytest.raises(ModelError):
        model_run.edge_slope(pulse, step, vref, 30.0, ui)


def test_receiver_sigma_of_the_known_folder():
    # the known pulse rises 300 mV over 12 grid steps of 0.83333 ps, and ckd at 30 mV/ps
    # reaches the copy at 15 mV/ps
    sigma, slope = model_run.receiver_sigma_ps(KNOWN)
    assert slope == pytest.approx(300 / (12 * 0.83333), rel=1e-3)
    assert sigma == pytest.approx(np.hypot(15 / slope, 1.0), rel=1e-6)


def test_receiver_sigma_of_a_missing_folder_fails(tmp_path):
    with pytest.raises(ModelError):
        model_run.receiver_sigma_ps(tmp_path)


def test_corner_cases_add_the_lock_sigma_where_the_detector_mismatch_is_asked(tmp_path):
    names = ("model_training_s41", "model_margin_s44")
    written = {path.stem: path.read_text()
               for path in model_run.write_corner_cases(KNOWN, tmp_path, names)}
    assert sorted(written) == sorted(names)
    sigma, _ = model_run.receiver_sigma_ps(KNOWN)
    assert f"lock_sigma_ps -1 {sigma:.4f}" in written["model_margin_s44"]
    assert "lock_sigma_ps" not in written["model_training_s41"]
    with pytest.raises(ModelError):
        model_run.write_corner_cases(KNOWN, tmp_path, ("model_none_s99",))


def test_expected_failures_of_a_case():
    assert model_run.expected_failures(ROOT / "tests/cases/model_training_s41.case") == {7}
    assert model_run.expected_failures(ROOT / "tests/cases/logic_two_repaired_s12.case") == {3, 9}
    assert model_run.expected_failures(ROOT / "tests/cases/model_margin_s44.case") == set()


def test_lane_codes_file(tmp_path):
    import lane
    from golane import spice
    (tmp_path / lane.CODES_FILE).write_text("delay_code 52\ntrim_even 15\ntrim_odd 17\n")
    assert lane.read_codes(tmp_path) == {"delay_code": 52, "trim_even": 15, "trim_odd": 17}
    for text in ("delay_code 52\ntrim_even 15\n", "delay_code x\ntrim_even 15\ntrim_odd 17\n",
                 "delay_code 52 1\ntrim_even 15\ntrim_odd 17\n"):
        (tmp_path / lane.CODES_FILE).write_text(text)
        with pytest.raises(spice.BenchError):
            lane.read_codes(tmp_path)
    shutil.rmtree(tmp_path)
    with pytest.raises(spice.BenchError):
        lane.read_codes(tmp_path)
