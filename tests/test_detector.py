import numpy as np
import pytest

from golane import detector, prbs, spice

UI = 1.0 / 12e9


def sampled(phases, sent, delay, after_run, after_change):
    """Decisions of an ideal sampler: the transition into bit m crosses at m + delay, plus
    after_run where bit m - 2 equals bit m - 1 and after_change where it does not. The
    sampler decides the bit on the line at its phase."""
    phases = np.asarray(phases)
    boundary = np.round(phases - delay).astype(int)
    run = sent[boundary - 2] == sent[boundary - 1]
    crossing = boundary + delay + np.where(run, after_run, after_change)
    index = np.where(phases >= crossing, boundary, boundary - 1)
    return detector.Decisions(phases, sent[index], sent)


def sweep(count, start, span):
    """Phases of count decisions one UI apart, walking span UI in all."""
    return start + (1 + span / count) * np.arange(count)


def test_pass_range_known():
    sent = prbs.prbs7(800)
    run = sampled(sweep(600, 10.0, 1.2), sent, 3.25, 0.2, -0.2)
    found = detector.pass_range([run])
    assert found.early % 1.0 == pytest.approx(0.45, abs=0.005)
    assert found.late % 1.0 == pytest.approx(0.05, abs=0.005)
    assert found.centre % 1.0 == pytest.approx(0.75, abs=0.005)
    assert found.width == pytest.approx(0.6, abs=0.01)
    assert found.resolution < 0.01


def test_pass_range_moves_with_the_eye():
    sent = prbs.prbs7(800)
    even = detector.pass_range([sampled(sweep(600, 10.0, 1.2), sent, 3.0, 0.2, -0.2)])
    late = detector.pass_range([sampled(sweep(600, 10.0, 1.2), sent, 3.0, 0.3, -0.1)])
    assert detector.wrap(late.centre - even.centre) == pytest.approx(0.1, abs=0.01)
    assert late.width == pytest.approx(even.width, abs=0.01)


def test_pass_range_narrow_eye_and_runs_in_either_order():
    sent = prbs.prbs7(800)
    one = sampled(sweep(300, 10.0, 1.1), sent, 3.4, 0.4, -0.4)
    two = sampled(sweep(300, 12.0, 1.1), sent, 3.4, 0.4, -0.4)
    forward = detector.pass_range([one, two])
    backward = detector.pass_range([two, one])
    assert forward.width == pytest.approx(0.2, abs=0.01)
    assert forward.centre % 1.0 == pytest.approx(0.9, abs=0.01)
    assert backward.centre == pytest.approx(forward.centre)


def test_pass_range_without_failures_fails():
    sent = prbs.prbs7(800)
    run = sampled(sweep(600, 10.0, 1.2), sent, 3.25, 0.0, 0.0)
    with pytest.raises(detector.DetectorError, match="no decision failed"):
        detector.pass_range([run])


def test_pass_range_with_a_gap_in_the_sweep_fails():
    sent = prbs.prbs7(800)
    run = sampled(sweep(600, 10.0, 0.8), sent, 3.2, 0.2, -0.2)
    with pytest.raises(detector.DetectorError, match="without a decision"):
        detector.pass_range([run])


def sawtooth(phases, zero, slope, pulses):
    """Net per word of an ideal detector: slope per UI a pulse, wrapping half a UI away."""
    phases = np.asarray(phases, dtype=float)
    return detector.Words(phases, slope * detector.wrap(phases - zero) * pulses, pulses)


def test_zero_crossing_known():
    phases = sweep(24, 0.0, 1.1)
    pulses = np.full(24, 3)
    found = detector.zero_crossing(sawtooth(phases, 0.3, 0.09, pulses), UI)
    assert found.zero == pytest.approx(0.3, abs=1e-9)
    assert found.gain_pulse == pytest.approx(0.09 / UI)
    assert found.gain_word == pytest.approx(3 * 0.09 / UI)


def test_zero_crossing_near_the_fold_and_factor_two():
    phases = sweep(30, 0.2, 1.1)
    two = detector.zero_crossing(sawtooth(phases, 0.97, 0.09, np.full(30, 2)), UI)
    four = detector.zero_crossing(sawtooth(phases, 0.97, 0.09, np.full(30, 4)), UI)
    assert two.zero == pytest.approx(0.97, abs=1e-9)
    assert four.gain_word == pytest.approx(2 * two.gain_word)


def test_zero_crossing_uneven_pulses():
    phases = sweep(24, 0.0, 1.1)
    pulses = np.array([1, 2, 3, 4] * 6)
    found = detector.zero_crossing(sawtooth(phases, 0.6, 0.05, pulses), UI)
    assert found.zero == pytest.approx(0.6, abs=1e-9)
    assert found.gain_word == pytest.approx(2.5 * 0.05 / UI)


def test_pooled_gain_known_and_either_order():
    phases = sweep(24, 0.0, 1.1)
    one = detector.zero_crossing(sawtooth(phases, 0.3, 0.09, np.full(24, 3)), UI)
    two = detector.zero_crossing(sawtooth(phases + 0.02, 0.6, 0.09, np.full(24, 3)), UI)
    assert detector.pooled_gain([one, two], UI) == pytest.approx(3 * 0.09 / UI)
    assert detector.pooled_gain([two, one], UI) == pytest.approx(3 * 0.09 / UI)
    steep = detector.zero_crossing(sawtooth(phases, 0.3, 0.18, np.full(24, 3)), UI)
    assert detector.pooled_gain([one, steep], UI) == pytest.approx(1.5 * 3 * 0.09 / UI)


def test_pooled_gain_without_runs_fails():
    with pytest.raises(detector.DetectorError):
        detector.pooled_gain([], UI)


def test_zero_crossing_swapped_sign_fails():
    phases = sweep(24, 0.0, 1.1)
    with pytest.raises(detector.DetectorError):
        detector.zero_crossing(sawtooth(phases, 0.3, -0.09, np.full(24, 3)), UI)


def test_zero_crossing_too_few_words_fails():
    phases = sweep(24, 0.0, 1.1)
    pulses = np.zeros(24, dtype=int)
    pulses[:3] = 3
    with pytest.raises(detector.DetectorError, match="only 3 words"):
        detector.zero_crossing(sawtooth(phases, 0.3, 0.09, pulses), UI)


def test_zero_crossing_garbled_net_fails():
    words = sawtooth(sweep(24, 0.0, 1.1), 0.3, 0.09, np.full(24, 3))
    words.net[5] = np.nan
    with pytest.raises(detector.DetectorError):
        detector.zero_crossing(words, UI)


def test_overlaps_from_case(cases):
    wave = spice.read_wrdata(cases / "detector_pulses.txt")
    found = detector.overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], 0.35, 0.0)
    assert found == pytest.approx([45e-12])
    # up and dn swapped give the same pair
    swapped = detector.overlaps(wave["time"], wave["v(dn)"], wave["v(up)"], 0.35, 0.0)
    assert swapped == pytest.approx([45e-12])
    # a pulse that touches the next one does not overlap it
    assert detector.overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], 0.35, 60e-12).size == 0


def test_overlaps_without_dn_fails(cases):
    wave = spice.read_wrdata(cases / "detector_pulses.txt")
    with pytest.raises(detector.DetectorError, match="no UP or no DN"):
        detector.overlaps(wave["time"], wave["v(up)"], np.zeros_like(wave["v(up)"]), 0.35, 0.0)


def test_garbled_pulse_file_fails(cases):
    with pytest.raises(spice.WrdataError):
        spice.read_wrdata(cases / "detector_pulses_garbled.txt")


def square(t, period, delay, vdd):
    """A clock with 1 ps edges rising at delay + k * period."""
    phase = ((t - delay) % period) / period
    return np.where(phase < 0.5, vdd, 0.0)


def test_decisions_known():
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.5e-12)
    ckd = square(t, 2 * UI, 0.3 * UI, vdd)
    ckdb = vdd - ckd
    qe = np.full_like(t, vdd)
    qo = np.zeros_like(t)
    grid = detector.Grid(0.0, UI)
    found = detector.decisions(t, ckd, ckdb, qe, qo, vdd, 0.5e-9, np.array([0, 1]), grid)
    evens = found.phase[found.value == 1]
    odds = found.phase[found.value == 0]
    assert np.allclose(evens % 2, 0.3, atol=0.01)
    assert np.allclose(odds % 2, 1.3, atol=0.01)


def test_decisions_undecided_output_fails():
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.5e-12)
    ckd = square(t, 2 * UI, 0.3 * UI, vdd)
    half = np.full_like(t, 0.35)
    with pytest.raises(detector.DetectorError, match="between logic levels"):
        detector.decisions(t, ckd, vdd - ckd, half, half, vdd, 0.5e-9, np.array([0, 1]),
                           detector.Grid(0.0, UI))


def test_words_known():
    vdd = 0.7
    t = np.arange(0, 4e-9, 0.5e-12)
    ckd = square(t, 2 * UI, 0.25 * UI, vdd)
    word = 16 * UI
    clk = square(t, word, 0.1 * word, vdd)
    # two dn pulses in each word, each starting on a ckd edge
    dn = np.zeros_like(t)
    for start in np.arange(0.25 * UI + 4 * UI, 4e-9, word):
        for offset in (0, 4 * UI):
            dn[(t >= start + offset) & (t < start + offset + UI)] = vdd
    vup = 0.02 * np.floor(t / word)
    vdn = np.zeros_like(t)
    found = detector.words(t, ckd, dn, vup, vdn, clk, vdd, 0.0, detector.Grid(0.0, UI))
    assert np.all(found.pulses == 2)
    assert np.allclose(found.phase % 1.0, 0.25, atol=0.01)
    assert np.allclose(np.diff(found.net), 0.02, atol=1e-3)


def test_phase_at_known():
    vdd = 0.7
    t = np.arange(0, 2e-9, 0.05e-12)
    ckd = square(t, 2 * UI + 1e-12, 0.3 * UI, vdd)
    times = np.array([0.5e-9, 1.5e-9])
    phase = detector.phase_at(t, ckd, vdd, detector.Grid(0.0, UI), times)
    # the clock slips 1 ps a period against the grid
    walked = (times[1] - times[0]) / (2 * UI + 1e-12) * 1e-12 / UI
    assert phase[1] - phase[0] == pytest.approx(walked, abs=0.002)
    assert phase[0] % 1.0 == pytest.approx(0.3 + 0.5e-9 / (2 * UI + 1e-12) * 1e-12 / UI, abs=0.01)


def test_words_missing_clock_fails():
    t = np.arange(0, 4e-9, 0.5e-12)
    flat = np.zeros_like(t)
    clk = square(t, 16 * UI, 0.1e-9, 0.7)
    dn = square(t, 2 * UI, 0.2e-9, 0.7)
    with pytest.raises(detector.DetectorError, match="ckd edges"):
        detector.words(t, flat, dn, flat, flat, clk, 0.7, 0.0, detector.Grid(0.0, UI))


def test_zero_crossing_fits_every_word_near_the_zero_of_a_long_walk():
    phases = sweep(24, 0.1, 1.5)
    pulses = np.full(24, 3)
    words = sawtooth(phases, 0.42, 0.09, pulses)
    # alternate words pulled up and down, as pattern jitter does
    words.net[:] += 0.006 * pulses * np.where(np.arange(24) % 2, 1.0, -1.0)
    found = detector.zero_crossing(words, UI)
    assert found.words > 4
    assert found.zero == pytest.approx(0.42, abs=0.01)
    assert found.gain_pulse == pytest.approx(0.09 / UI, rel=0.15)
    backward = detector.Words(words.phase[::-1], words.net[::-1], words.pulses[::-1])
    assert detector.zero_crossing(backward, UI).zero == pytest.approx(found.zero)


def test_zero_crossing_with_no_words_near_the_zero_fails():
    phases = np.array([0.0, 0.05, 0.1, 0.36, 0.48, 0.8, 0.85, 0.9])
    words = sawtooth(phases, 0.42, 0.09, np.full(8, 2))
    with pytest.raises(detector.DetectorError, match="within"):
        detector.zero_crossing(words, UI)
