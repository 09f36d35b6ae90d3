import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from golane import detector_spread as spread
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


def test_corner_cases_take_the_recorded_spread_where_the_detector_mismatch_is_asked(tmp_path):
    record = tmp_path / "spread.txt"
    record.write_text(spread.TITLE + "\n" + "".join(
        f"{corner} seeds 20 failed 0 zero_mean_ps -5.0 zero_sigma_ps 9.0 path_sigma_ps {path} "
        f"comp_sigma_mv {comp} gain_mean_mv_per_ps 3.5 gain_sigma_pct 20.0\n"
        for corner, path, comp in (("tt", 1.5, 35.0), ("ss", 2.7, 40.5), ("ff", 1.3, 34.0))))
    names = ("model_training_s41", "model_margin_s44")
    written = {path.stem: path.read_text()
               for path in model_run.write_corner_cases("ss", tmp_path / "ss", names, record)}
    assert sorted(written) == sorted(names)
    margin = written["model_margin_s44"].splitlines()
    assert "lock_sigma_ps -1 2.7000" in margin
    assert "comp_sigma_mv -1 40.5000" in margin
    assert "comp_sigma_mv -1 15" not in margin
    assert "lock_sigma_ps" not in written["model_training_s41"]
    with pytest.raises(ModelError):
        model_run.write_corner_cases("ss", tmp_path, ("model_none_s99",), record)
    with pytest.raises(ModelError):
        model_run.write_corner_cases("sf", tmp_path, names, record)
    with pytest.raises(ModelError):
        model_run.write_corner_cases("tt", tmp_path, names, tmp_path / "none.txt")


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


def case_output(name, training_us="6.125", repaired=0, failures=0, edits=()):
    """The good logic output under another case name, with lane lines edited."""
    text = (ROOT / "tests/cases/logic_output_good.txt").read_text()
    text = text.replace("logic_all_good_s11", name).replace("training_us 6.125",
                                                           f"training_us {training_us}")
    text = text.replace("failures 0", f"failures {failures}", 1).replace(
        "repaired 0 pinned", f"repaired {repaired} pinned", 1)
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return text


def bench_results(outputs):
    from golane import logic_report
    results = {}
    for name, text in outputs.items():
        results[name] = (logic_report.case_result(text, name), text) if text else \
            logic_report.ReportError(f"{name}: no result")
    return results


def test_model_figures_of_the_corner_cases(tmp_path):
    import lane
    names = (lane.TRAINING_CASE, *lane.DRIFT_CASES, lane.MARGIN_CASE)
    paths = [ROOT / "tests/cases" / f"{name}.case" for name in names]
    stuck = "lane 7 code 41 lock 40 locked 1 pinned 0 low 25 high 53 ui 34 trim_even 16 trim_odd 15 failure 0 repaired 0"
    outputs = {
        lane.TRAINING_CASE: case_output(lane.TRAINING_CASE, "6.574", repaired=1,
                                        edits=[(stuck, stuck.replace("failure 0 repaired 0", "failure 2 repaired 1"))]),
        lane.DRIFT_CASES[0]: case_output(lane.DRIFT_CASES[0]),
        lane.DRIFT_CASES[1]: case_output(lane.DRIFT_CASES[1]),
        lane.MARGIN_CASE: case_output(lane.MARGIN_CASE, failures=2, edits=[
            ("lane 3 code 44 lock 43 locked 1 pinned 0 low 28 high 57 ui 33 trim_even 15 trim_odd 15 failure 0 repaired 0",
             "lane 3 code 44 lock 43 locked 1 pinned 0 low 28 high 57 ui 33 trim_even 15 trim_odd 15 failure 3 repaired 1"),
            ("lane 5 code 46 lock 45 locked 1 pinned 0 low 41 high 65 ui 35",
             "lane 5 code 46 lock 45 locked 1 pinned 0 low 41 high 65 ui 0")]),
    }
    figures, code = lane.model_figures(bench_results(outputs), paths, KNOWN)

    # lane 7's repair was asked for; lane 3's in the margin case was not
    assert figures["healthy_repaired"] == 1
    assert figures["failures"] == 0 and figures["margin_case_failures"] == 2
    assert figures["training_us"] == pytest.approx(6.574)
    assert figures["drift_word_errors"] == 0 and figures["drift_words"] == 512
    # lane 5 takes the widest UI of its case, 35 codes
    assert figures["pass_range_min_ui"] == pytest.approx(24 / 35)
    assert figures["ui_unmeasured"] == 1
    assert code == {"delay_code": 40, "trim_even": 15, "trim_odd": 16}

    # a drift case without its result gives no drift figures and one failure
    outputs[lane.DRIFT_CASES[1]] = ""
    figures, _ = lane.model_figures(bench_results(outputs), paths, KNOWN)
    assert "drift_word_errors" not in figures and figures["failures"] == 1
