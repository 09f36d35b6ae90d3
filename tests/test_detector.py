import numpy as np
import pytest

from golane import detector, spice

UI = 1.0 / 12e9


def test_crossings_of_a_ramp_need_no_bound():
    t = np.arange(0, 100e-12, 2e-12)
    v = 1e10 * (t - 31e-12)
    times, bounds = detector.crossings(t, v, 0.0)
    assert times == pytest.approx([31e-12], abs=1e-18)
    assert bounds == pytest.approx([0.0], abs=1e-18)


def test_crossings_of_a_sine_both_ways_and_bound_with_step():
    frequency = 6e9
    # crossings of sin at one half, off its inflection, so that a chord misses by the square
    # of the step
    first = np.arcsin(0.5) / (2 * np.pi * frequency)
    exact = np.sort(np.concatenate([first + np.arange(2) / frequency,
                                    0.5 / frequency - first + np.arange(2) / frequency]))
    found = {}
    for step in (1e-12, 2e-12):
        t = np.arange(0.3e-12, 0.3e-9, step)
        v = np.sin(2 * np.pi * frequency * t)
        times, bounds = detector.crossings(t, 0.1 + 0.2 * v, 0.2)
        assert times == pytest.approx(exact, abs=2e-13)
        assert np.all(np.abs(times - exact) <= 1.2 * bounds)
        found[step] = bounds.max()
        flipped, _ = detector.crossings(t, -v, -0.5)
        assert flipped == pytest.approx(times, abs=1e-18)
    assert found[2e-12] / found[1e-12] == pytest.approx(4.0, rel=0.2)


def test_crossings_garbled_input_fails():
    t = np.array([0.0, 1e-12, 1e-12, 3e-12])
    with pytest.raises(detector.DetectorError, match="time does not increase"):
        detector.crossings(t, np.array([0.0, 1.0, 0.0, 1.0]), 0.5)
    with pytest.raises(detector.DetectorError, match="non-finite"):
        detector.crossings(np.arange(4.0), np.array([0.0, np.nan, 0.0, 1.0]), 0.5)


def test_open_eye_known_and_across_the_fold():
    rng = np.random.default_rng(1)
    cluster = rng.uniform(-0.1, 0.1, 50)
    cluster[:2] = [-0.1, 0.1]
    eye = detector.open_eye(0.3 + cluster + rng.integers(0, 20, 50))
    assert eye.width == pytest.approx(0.8)
    assert eye.centre == pytest.approx(0.8)
    assert eye.early == pytest.approx(0.4)
    assert eye.late == pytest.approx(0.2)
    wrapped = detector.open_eye(0.95 + cluster)
    assert wrapped.centre == pytest.approx(0.45)


def test_open_eye_closed_or_empty_fails():
    with pytest.raises(detector.DetectorError, match="closed"):
        detector.open_eye(np.linspace(0, 1, 30, endpoint=False))
    with pytest.raises(detector.DetectorError, match="fewer than two"):
        detector.open_eye([0.2])


def segment(centre, width, bound=0.0):
    """Crossings of an eye of the given centre and width, with one bound for all."""
    phases = centre + 0.5 + np.linspace(-0.5 * (1 - width), 0.5 * (1 - width), 9)
    return phases + 3.0, np.full(9, bound)


def test_eye_centre_known_spread_and_bound():
    segments = [segment(0.50, 0.6, 0.001), segment(0.52, 0.6, 0.001), segment(0.48, 0.6, 0.001)]
    found = detector.eye_centre(segments)
    # the pooled eye closes at the latest early edge and the earliest late one
    assert found.centre == pytest.approx(0.50)
    assert found.width == pytest.approx(0.56)
    assert found.segments == pytest.approx([0.50, 0.52, 0.48])
    assert found.spread == pytest.approx(0.02 / np.sqrt(3))
    assert found.interpolation == pytest.approx(0.001)
    assert found.uncertainty == pytest.approx(np.hypot(0.02 / np.sqrt(3), 0.001))
    backward = detector.eye_centre(segments[::-1])
    assert backward.centre == pytest.approx(found.centre)
    assert backward.spread == pytest.approx(found.spread)


def test_eye_centre_bound_doubles():
    one = detector.eye_centre([segment(0.3, 0.6, 0.002), segment(0.3, 0.6, 0.002)])
    two = detector.eye_centre([segment(0.3, 0.6, 0.004), segment(0.3, 0.6, 0.004)])
    assert one.spread == pytest.approx(0.0, abs=1e-12)
    assert two.interpolation == pytest.approx(2 * one.interpolation)


def test_eye_centre_bad_input_fails():
    with pytest.raises(detector.DetectorError, match="two segments"):
        detector.eye_centre([segment(0.5, 0.6)])
    phases, bounds = segment(0.5, 0.6)
    with pytest.raises(detector.DetectorError, match="unequal length"):
        detector.eye_centre([(phases, bounds[:-1]), segment(0.5, 0.6)])
    with pytest.raises(detector.DetectorError, match="bound"):
        detector.eye_centre([(phases, -bounds - 1), segment(0.5, 0.6)])


def test_clock_phase_known_and_across_the_fold():
    k = np.arange(20)
    jitter = np.where(k % 2, 0.01, -0.01)
    mean, error = detector.clock_phase(5e-9 + (2 * k + 0.3 + jitter) * UI, 5e-9, UI)
    assert mean == pytest.approx(0.3)
    assert error == pytest.approx(np.std(jitter, ddof=1) / np.sqrt(20))
    mean, _ = detector.clock_phase((2 * k + 1.0 + jitter) * UI, 0.0, UI)
    assert detector.wrap(mean) == pytest.approx(0.0, abs=1e-12)


def test_clock_phase_one_edge_fails():
    with pytest.raises(detector.DetectorError, match="fewer than two"):
        detector.clock_phase([1e-9], 0.0, UI)


def test_words_from_case(cases):
    wave = spice.read_wrdata(cases / "detector_words.txt")
    found = detector.words(wave["time"], wave["v(dn)"], wave["v(vup)"], wave["v(vdn)"],
                           wave["v(clk_sc)"], 0.7, 0.0)
    # decisions at 0.3, 1.3 and 2.3 ns: the first ends no word
    assert found.decided == pytest.approx([1.3e-9, 2.3e-9], abs=1e-13)
    assert found.pulses.tolist() == [2, 3]
    assert found.nets == pytest.approx([0.02, -0.03], abs=1e-6)
    later = detector.words(wave["time"], wave["v(dn)"], wave["v(vup)"], wave["v(vdn)"],
                           wave["v(clk_sc)"], 0.7, 1.5e-9)
    assert later.pulses.tolist() == [3]


def test_words_garbled_case_fails(cases):
    with pytest.raises(spice.WrdataError):
        spice.read_wrdata(cases / "detector_words_garbled.txt")


def test_words_none_decided_fails(cases):
    wave = spice.read_wrdata(cases / "detector_words.txt")
    with pytest.raises(detector.DetectorError, match="no word decided"):
        detector.words(wave["time"], wave["v(dn)"], wave["v(vup)"], wave["v(vdn)"],
                       wave["v(clk_sc)"], 0.7, 3e-9)


def points(slope, zeros, phases, pulses, pattern=None):
    """Points of an ideal detector: every transition nets slope * (phase - zero of its word
    phase), plus pattern[k] a transition in word k."""
    pulses = np.asarray(pulses)
    pattern = np.zeros(pulses.size) if pattern is None else np.asarray(pattern)
    return [detector.Point(phase, group, pulses * (slope * (phase - zeros[group]) + pattern),
                           pulses.copy())
            for phase, group in phases]


def test_zero_fit_known():
    found = detector.zero_fit(points(0.09, {0: 0.41, 1: 0.44},
                                     [(0.3, 0), (0.42, 1), (0.54, 0)], [3, 4, 2, 3, 4, 3, 2, 3]))
    assert found.zeros[0] == pytest.approx(0.41)
    assert found.zeros[1] == pytest.approx(0.44)
    assert found.slope == pytest.approx(0.09)
    assert found.gain_word == pytest.approx(0.09 * 3.0)
    assert found.pooled == pytest.approx(0.425)
    assert found.errors[0] == pytest.approx(0.0, abs=1e-12)
    assert found.transitions == {0: 24, 1: 24}


def test_zero_fit_factor_two_and_order():
    phases = [(0.3, 0), (0.42, 1), (0.54, 0)]
    one = detector.zero_fit(points(0.09, {0: 0.41, 1: 0.44}, phases, [2] * 8))
    two = detector.zero_fit(points(0.09, {0: 0.41, 1: 0.44}, phases, [4] * 8))
    assert two.gain_word == pytest.approx(2 * one.gain_word)
    assert two.slope == pytest.approx(one.slope)
    steep = detector.zero_fit(points(0.18, {0: 0.41, 1: 0.44}, phases, [2] * 8))
    assert steep.gain_word == pytest.approx(2 * one.gain_word)
    backward = detector.zero_fit(points(0.09, {0: 0.41, 1: 0.44}, phases[::-1], [2] * 8))
    assert backward.zeros == pytest.approx(one.zeros)


def test_zero_fit_jackknife_of_a_pattern_term():
    pattern = np.array([0.004, -0.002, 0.001, -0.003, 0.0, 0.002, -0.001, 0.003])
    found = detector.zero_fit(points(0.1, {0: 0.5}, [(0.4, 0), (0.6, 0)], [1] * 8, pattern))
    assert found.slope == pytest.approx(0.1)
    assert found.zeros[0] == pytest.approx(0.5 - pattern.mean() / 0.1)
    assert found.errors[0] == pytest.approx(pattern.std(ddof=1) / np.sqrt(8) / 0.1)
    doubled = detector.zero_fit(points(0.1, {0: 0.5}, [(0.4, 0), (0.6, 0)], [1] * 8,
                                       2 * pattern))
    assert doubled.errors[0] == pytest.approx(2 * found.errors[0])


def test_zero_fit_swapped_sign_fails():
    with pytest.raises(detector.DetectorError, match="does not rise"):
        detector.zero_fit(points(-0.09, {0: 0.41}, [(0.3, 0), (0.54, 0)], [2] * 8))


def test_zero_fit_bad_points_fail():
    good = points(0.09, {0: 0.41, 1: 0.44}, [(0.3, 0), (0.42, 1), (0.54, 0)], [2] * 8)
    unequal = [good[0], good[1], detector.Point(0.54, 0, good[2].nets, good[2].pulses + 1)]
    with pytest.raises(detector.DetectorError, match="different transitions"):
        detector.zero_fit(unequal)
    short = [good[0], good[1], detector.Point(0.54, 0, good[2].nets[:-1], good[2].pulses[:-1])]
    with pytest.raises(detector.DetectorError, match="same number of words"):
        detector.zero_fit(short)
    garbled = [good[0], good[1], detector.Point(0.54, 0, good[2].nets * np.nan, good[2].pulses)]
    with pytest.raises(detector.DetectorError, match="not finite"):
        detector.zero_fit(garbled)
    with pytest.raises(detector.DetectorError, match="two clock phases"):
        detector.zero_fit([good[0], good[1]])
    with pytest.raises(detector.DetectorError, match="at least two points"):
        detector.zero_fit(good[:1])


def test_pulse_sources_known_with_a_close_pair():
    changes = np.array([3, 4, 9, 12, 20])
    delay = 1.8
    pulses = np.array([3, 4, 12, 20]) + delay + np.array([0.1, -0.1, 0.05, 0.0])
    assert detector.pulse_sources(pulses, changes).tolist() == [3, 4, 12, 20]
    # in either order
    assert detector.pulse_sources(pulses[::-1], changes).tolist() == [20, 12, 4, 3]
    # a pulse 2.8 UI after transition 3 is 1.8 UI after transition 4: the others' delay decides
    assert detector.pulse_sources([5.8, 14.8, 22.8], changes).tolist() == [3, 12, 20]
    assert detector.pulse_sources([5.8, 13.8, 21.8], changes).tolist() == [4, 12, 20]


def test_pulse_sources_bad_input_fails():
    changes = np.array([3, 9, 12, 20])
    with pytest.raises(detector.DetectorError, match="no transition"):
        detector.pulse_sources([30.0], changes)
    with pytest.raises(detector.DetectorError, match="unequal delays"):
        detector.pulse_sources([3 + 1.8, 12 + 2.7], changes)
    with pytest.raises(detector.DetectorError, match="no DN pulses"):
        detector.pulse_sources([], changes)


def test_finite_population_known():
    assert detector.finite_population(1.0, 1, 64) == pytest.approx(1.0)
    assert detector.finite_population(2.0, 48, 64) == pytest.approx(2.0 * np.sqrt(16 / 63))
    assert detector.finite_population(1.0, 64, 64) == 0.0
    with pytest.raises(detector.DetectorError, match="not a sample"):
        detector.finite_population(1.0, 65, 64)
    with pytest.raises(detector.DetectorError, match="not a sample"):
        detector.finite_population(1.0, 0, 64)
    with pytest.raises(detector.DetectorError, match="standard error"):
        detector.finite_population(np.nan, 10, 64)


def test_logic_levels_known_and_undecided():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t < 0.5e-9, 0.7, 0.0)
    assert detector.logic_levels(t, v, [0.2e-9, 0.8e-9], 0.7).tolist() == [1, 0]
    with pytest.raises(detector.DetectorError, match="between logic levels"):
        detector.logic_levels(t, np.full_like(t, 0.35), [0.2e-9], 0.7)
    with pytest.raises(detector.DetectorError, match="outside"):
        detector.logic_levels(t, v, [2e-9], 0.7)


def test_flip_known_in_either_order_and_direction():
    offsets = np.arange(11.0)
    rising = (offsets < 5.5).astype(int)
    assert detector.flip(offsets, rising, early=1) == pytest.approx((5.5, 0.5))
    assert detector.flip(offsets[::-1], rising[::-1], early=1) == pytest.approx((5.5, 0.5))
    assert detector.flip(offsets, 1 - rising, early=0) == pytest.approx((5.5, 0.5))
    coarse = detector.flip(offsets[::2], rising[::2], early=1)
    assert coarse == pytest.approx((5.0, 1.0))


def test_flip_bad_decisions_fail():
    offsets = np.arange(6.0)
    with pytest.raises(detector.DetectorError, match="exactly once"):
        detector.flip(offsets, [1, 1, 0, 1, 0, 0], early=1)
    with pytest.raises(detector.DetectorError, match="exactly once"):
        detector.flip(offsets, [1, 1, 0, 0, 0, 0], early=0)
    with pytest.raises(detector.DetectorError, match="exactly once"):
        detector.flip(offsets, [1] * 6, early=1)
    with pytest.raises(detector.DetectorError, match="not 0 or 1"):
        detector.flip(offsets, [1, 1, 2, 0, 0, 0], early=1)


def test_worst_in_both_orders():
    assert detector.worst([3.0, -5.0, 1.0]) == -5.0
    assert detector.worst([1.0, -5.0, 3.0]) == -5.0
    assert detector.worst([-2.0, 4.0]) == 4.0
    assert detector.worst([4.0, -2.0]) == 4.0
    with pytest.raises(detector.DetectorError):
        detector.worst([])
    with pytest.raises(detector.DetectorError):
        detector.worst([1.0, np.nan])


def test_overlaps_from_case(cases):
    wave = spice.read_wrdata(cases / "detector_pulses.txt")
    found = detector.overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], 0.35, 0.0)
    assert found == pytest.approx([45e-12])
    # up and dn swapped give the same pair
    swapped = detector.overlaps(wave["time"], wave["v(dn)"], wave["v(up)"], 0.35, 0.0)
    assert swapped == pytest.approx([45e-12])
    # a pulse that touches the next one does not overlap it, nor does a pair outside the window
    assert detector.overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], 0.35, 60e-12).size == 0
    assert detector.overlaps(wave["time"], wave["v(up)"], wave["v(dn)"], 0.35, 0.0,
                             35e-12).size == 0


def test_overlaps_without_dn_fails(cases):
    wave = spice.read_wrdata(cases / "detector_pulses.txt")
    with pytest.raises(detector.DetectorError, match="no UP or no DN"):
        detector.overlaps(wave["time"], wave["v(up)"], np.zeros_like(wave["v(up)"]), 0.35, 0.0)


def test_garbled_pulse_file_fails(cases):
    with pytest.raises(spice.WrdataError):
        spice.read_wrdata(cases / "detector_pulses_garbled.txt")
