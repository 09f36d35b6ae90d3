import dataclasses

import numpy as np
import pytest
from scipy import special

from budget import statistical_eye as eye
from golane import model_params

UI = 80.0
STEP = 4.0


def q(x):
    return special.ndtr(-x)


def corner(**changes):
    model = {key: 0.0 for key in model_params.KEYS}
    model |= {"vdd_mv": 700.0, "ui_ps": UI, "vref_mv": 5.0, "pulse_dt_ps": STEP,
              "ckd_duty_pct": 50.0, "det_polarity": 1, "det_gain_mv_per_ps": 4.0,
              "ckd_slope_mv_per_ps": 20.0}
    model |= {f"clock_ps_c{code}": 100.0 + 2.0 * code for code in model_params.CLOCK_CODES}
    model |= changes
    return model


def quiet(**changes):
    assumed = eye.Assumptions(sampler_noise_mv=1.0, residual_offset_mv=0.0, data_jitter_ps=0.0,
                              clock_jitter_ps=0.0, tx_clock_kappa=0.0, rx_ripple_mv_pp=0.0,
                              lock_sigma_ps=0.0, code_ps=0.0)
    return dataclasses.replace(assumed, **changes)


def link(pulse, xtalk=None, model=None, **assumed):
    pulse = np.asarray(pulse, dtype=float)
    xtalk = np.zeros(pulse.size) if xtalk is None else np.asarray(xtalk, dtype=float)
    model = corner(**(model or {}))
    model["pulse_n"], model["xtalk_n"] = pulse.size, xtalk.size
    return eye.Link(model, pulse, xtalk, quiet(**assumed))


def trapezoid():
    # up over 8 ps, flat to 80 ps, down by 88 ps: crossings at 4 ps, eye centre at 44 ps
    return np.concatenate([[0.0, 5.0], np.full(19, 10.0), [5.0, 0.0]])


# voltage side

@pytest.mark.parametrize("offset, expected", [
    (0.0, 0.5 * (q(6) + q(4))),
    (1.0, q(5)),
    (-1.0, 0.5 * (q(7) + q(3))),
])
def test_single_cursor_is_a_q_function(offset, expected):
    lane = link(np.full(20, 10.0), model={"vref_mv": 4.0})
    assert eye.voltage_ber(lane, [40.0], [offset])[0, 0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("post_cursor, vref", [(3.0, 6.5), (-3.0, 3.5)])
def test_two_cursors_give_the_inner_levels(post_cursor, vref):
    # levels 10 and 10 + c for a one, 0 and c for a zero; vref sits mid-eye
    lane = link(np.concatenate([np.full(20, 10.0), np.full(20, post_cursor)]),
                model={"vref_mv": vref})
    expected = 0.5 * (q(3.5) + q(6.5))
    assert eye.voltage_ber(lane, [40.0], [0.0])[0, 0] == pytest.approx(expected, rel=1e-6)


def test_two_neighbours_add_their_crosstalk():
    # each neighbour adds 1 mV when its bit is one, so 0, 1 or 2 mV with 1/4, 1/2, 1/4
    lane = link(np.full(20, 10.0), np.full(20, 1.0))
    missed_one = 0.25 * q(5) + 0.5 * q(6) + 0.25 * q(7)
    missed_zero = 0.25 * q(5) + 0.5 * q(4) + 0.25 * q(3)
    expected = 0.5 * (missed_one + missed_zero)
    assert eye.voltage_ber(lane, [40.0], [0.0])[0, 0] == pytest.approx(expected, rel=1e-6)


def test_ripple_scales_the_own_signal(monkeypatch):
    # 70 mV peak to peak on 700 mV scales the pulse by 1 +- 5 %; a fine grid, because the
    # scaled levels fall between grid points and their split overstates the tail
    monkeypatch.setattr(eye, "VOLTAGE_STEP_MV", 0.01)
    lane = link(np.full(20, 10.0), model={"ripple_mv_pp": 70.0})
    phase = 2 * np.pi * (np.arange(4000) + 0.5) / 4000
    level = 10.0 * (1 + 0.05 * np.sin(phase))
    expected = 0.5 * (q(level - 5.0).mean() + q(5.0))
    assert eye.voltage_ber(lane, [40.0], [0.0])[0, 0] == pytest.approx(expected, rel=1e-3)


# timing side

def test_timing_spread_has_the_stated_variance():
    lane = link(np.full(20, 10.0), model={"clock_ps_c47": 249.0}, data_jitter_ps=0.3,
                clock_jitter_ps=0.5, tx_clock_kappa=0.01, rx_ripple_mv_pp=8.0,
                supply_exponent=1.7, code_ps=2.5)
    assert eye.random_jitter_ps(lane) == pytest.approx(np.sqrt(0.09 + 0.25 + 1e-4 * 249))
    assert eye.supply_jitter_ps(lane) == pytest.approx(1.7 * 249 * 4.0 / 700)
    offsets, probabilities = eye.timing_pdf(lane)
    variance = (eye.random_jitter_ps(lane) ** 2 + 0.5 * eye.supply_jitter_ps(lane) ** 2
                + 1.25 ** 2)
    assert probabilities.sum() == pytest.approx(1.0)
    assert offsets @ probabilities == pytest.approx(0.0, abs=1e-6)
    assert (offsets ** 2) @ probabilities == pytest.approx(variance, rel=1e-2)


@pytest.fixture(scope="module")
def flat_top():
    # a flat pulse from 0 to 76 ps gives a step in the fixed-time BER, 0.5 outside; sampling
    # times lie halfway between the jitter grid's cell edges, so the step falls on one
    lane = link(np.full(20, 10.0), sampler_noise_mv=0.2)
    taus = eye.JITTER_STEP_PS * (np.arange(-300, 1820) + 0.5)
    return taus, eye.voltage_ber(lane, taus, [0.0])[0]


@pytest.mark.parametrize("code, tail", [(0.0, 2e-12), (4.0, 4e-12)])
def test_jitter_moves_the_bathtub_edges(flat_top, code, tail):
    # 1 ps of random jitter moves each 1e-12 edge inwards by Q^-1(2e-12) sigma, and a
    # two-code dither by half a code more, where only one of its two points reaches
    taus, ber = flat_top
    lane = link(np.full(20, 10.0), sampler_noise_mv=0.2, data_jitter_ps=1.0, code_ps=code)
    phases, log_ber = eye.bathtub(lane, taus, ber)
    left, right = eye.eye_edges(phases, log_ber, 38.0)
    inward = -special.ndtri(tail) + 0.5 * code
    assert left == pytest.approx(inward, abs=0.01)
    assert right == pytest.approx(76.0 - inward, abs=0.01)


# lock point and figures

def test_detector_locks_at_the_mean_crossing():
    lane = link(trapezoid(), model={"det_offset_ps": -3.0, "aperture_ps": 8.0,
                                    "ckd_duty_pct": 53.0})
    lock = eye.lock_point(lane)
    assert lock.crossing_ps == pytest.approx(4.0, abs=1e-6)
    assert lock.edge_ps == pytest.approx(41.0, abs=1e-3)
    assert lock.sampling_ps == pytest.approx(49.0, abs=1e-3)
    assert lock.duty_split_ps == pytest.approx(0.06 * UI)


@pytest.mark.parametrize("sampling, expected", [(10.0, 20.0), (20.0, 20.0), (15.0, 30.0)])
def test_margin_takes_the_nearer_edge(sampling, expected):
    assert eye.margin_ps(sampling, 0.0, 30.0, 0.0, 0.0) == pytest.approx(expected)
    assert eye.margin_ps(sampling, 0.0, 30.0, 2.0, 1.0) == pytest.approx(expected - 5.0)


def test_trapezoid_figures_in_closed_form():
    # on a ramp of 1.25 mV/ps the BER is Q((1.25 t - 5) / 0.5) / 2, so the 1e-12 edges sit at
    # 6.773 ps and 88 - 6.773 ps; the flat top gives Q(10) at the sampler
    edge = (5.0 - 0.5 * special.ndtri(2e-12)) / 1.25
    opening = (88.0 - 2 * edge) / UI
    results = {}
    for det_offset in (-3.0, -13.0):
        lane = link(trapezoid(), model={"det_offset_ps": det_offset, "aperture_ps": 8.0},
                    sampler_noise_mv=0.5)
        results[det_offset] = eye.budget(lane)
    early, late = results[-13.0], results[-3.0]
    for result in (early, late):
        assert result.opening_ui == pytest.approx(opening, abs=0.15 / UI)
        assert result.margin_ui == pytest.approx(opening - 10.0 / UI, abs=0.3 / UI)
        assert result.ber_at_lock == pytest.approx(np.log10(q(10.0)), abs=0.05)
    assert late.sampling_offset_ps == pytest.approx(5.0, abs=0.1)
    assert early.sampling_offset_ps == pytest.approx(-5.0, abs=0.1)


def test_lock_spread_and_duty_cycle_come_off_the_margin():
    base = link(trapezoid(), model={"det_offset_ps": -3.0, "aperture_ps": 8.0},
                sampler_noise_mv=0.5)
    worse = link(trapezoid(), model={"det_offset_ps": -3.0, "aperture_ps": 8.0,
                                     "ckd_duty_pct": 53.0}, sampler_noise_mv=0.5,
                 lock_sigma_ps=1.0)
    # the duty split moves the detector's two samplers 2.4 ps each way, the lock spread 3 ps
    assert eye.budget(worse).margin_ui == pytest.approx(
        eye.budget(base).margin_ui - 2 * (2.4 + 3.0) / UI, abs=0.2 / UI)


def test_worse_offset_sign_is_kept():
    # vref 1 mV above the eye's middle: an offset of +2 mV leaves less margin than -2 mV
    lane = link(trapezoid(), model={"vref_mv": 6.0, "aperture_ps": 4.0}, sampler_noise_mv=0.3,
                residual_offset_mv=2.0)
    assert eye.budget(lane).threshold_offset_mv == 2.0


# parameter folders

def write_folder(folder):
    model = corner(pulse_n=23, xtalk_n=23, aperture_ps=8.0, det_offset_ps=-3.0)
    model_params.write(folder, model, trapezoid(), np.zeros(23))
    return folder


def test_cli_prints_figures_and_assumptions(tmp_path, capsys):
    assert eye.main([str(write_folder(tmp_path / "good")), "--lock-sigma-ps", "0.5",
                     "--code-ps", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if not line.startswith("#"))
    for name in ("margin_ui", "opening_ui", "sampling_offset_ps", "ber_at_lock",
                 "sampler_noise_mv", "residual_offset_mv", "random_jitter_ps",
                 "supply_jitter_ps"):
        float(printed[name])
    assert float(printed["lock_sigma_ps"]) == 0.5
    assert float(printed["code_ps"]) == 2.0


@pytest.mark.parametrize("damage", ["missing", "garbled", "absent"])
def test_cli_fails_on_a_bad_folder(tmp_path, capsys, damage):
    folder = write_folder(tmp_path / damage)
    if damage == "missing":
        (folder / model_params.PULSE).unlink()
    elif damage == "garbled":
        text = (folder / model_params.MODEL).read_text()
        (folder / model_params.MODEL).write_text(text.replace("ui_ps 80.000000", "ui_ps 8O.0"))
    else:
        folder = tmp_path / "nothing"
    assert eye.main([str(folder)]) == 1
    assert "statistical_eye:" in capsys.readouterr().err


def test_the_recorded_lock_sigma_adds_the_comparator_over_a_word(monkeypatch):
    monkeypatch.setattr(eye.model_run, "detector_spread", lambda corner: (3.0, 56.0))
    model = {"det_gain_mv_per_ps": 4.0}
    # 56 mV over 4 mV/ps and 3.5 transitions is 4 ps, with 3 ps of path: 5 ps
    assert eye.recorded_lock_sigma_ps(model, "tt") == pytest.approx(5.0)
    with pytest.raises(eye.BudgetError):
        eye.recorded_lock_sigma_ps({"det_gain_mv_per_ps": 0.0}, "tt")


def test_a_corner_without_a_recorded_spread_fails():
    with pytest.raises(eye.BudgetError):
        eye.recorded_lock_sigma_ps({"det_gain_mv_per_ps": 4.0}, "sf")
