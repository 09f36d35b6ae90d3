import numpy as np
import pytest

from golane import lane
from golane.prbs import prbs7

VDD = 0.7
STEP = 1e-12


def square(period, t_end, delay=0.0, high=VDD):
    t = np.arange(0.0, t_end, STEP)
    v = np.where(((t - delay) % period) < period / 2, high, 0.0)
    v[t < delay] = 0.0
    return t, v


def held(t, values, period, first_edge, delay):
    """A flop output: values[k] from first_edge + k * period + delay on."""
    v = np.zeros_like(t)
    for k, value in enumerate(values):
        start = first_edge + k * period + delay
        v[t >= start] = VDD * value
    return v


def test_rising_edges_known_times():
    t, v = square(100e-12, 1e-9, delay=30e-12)
    edges = lane.rising_edges(t, v, VDD / 2)
    assert np.allclose(edges, 30e-12 + 100e-12 * np.arange(10), atol=1.5e-12)


def test_rising_edges_ignores_falling_edges():
    t, v = square(100e-12, 1e-9, delay=30e-12)
    edges = lane.rising_edges(t, VDD - v, VDD / 2)
    assert np.allclose(edges[:3], [80e-12, 180e-12, 280e-12], atol=1.5e-12)


def test_rising_edges_rejects_nan():
    t, v = square(100e-12, 1e-9)
    v[50] = np.nan
    with pytest.raises(lane.LaneError):
        lane.rising_edges(t, v, VDD / 2)


def test_levels_at_rejects_mid_level_and_outside():
    t = np.arange(0.0, 1e-9, STEP)
    v = np.full_like(t, 0.35)
    with pytest.raises(lane.LaneError):
        lane.levels_at(t, v, [0.5e-9], VDD)
    with pytest.raises(lane.LaneError):
        lane.levels_at(t, np.zeros_like(t), [2e-9], VDD)


def test_flop_words_reads_each_edge_and_inverts():
    period = 200e-12
    t, clock = square(period, 3e-9, delay=100e-12)
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    # flop QN: the complement of the loaded bit, 30 ps after each edge
    qn = held(t, [1 - b for b in bits], period, 100e-12, 30e-12)
    words = lane.flop_words(t, clock, [qn], VDD, 0.0, 3e-9)
    assert words[:, 0].tolist() == bits[: words.shape[0]]
    plain = lane.flop_words(t, clock, [qn], VDD, 0.0, 3e-9, inverted=False)
    assert (plain == 1 - words).all()


def test_flop_words_window_without_edges_fails():
    t, clock = square(200e-12, 1e-9, delay=100e-12)
    with pytest.raises(lane.LaneError):
        lane.flop_words(t, clock, [np.zeros_like(t)], VDD, 2e-9, 3e-9)


def test_interleave_orders():
    even = np.array([[1, 1, 1, 1], [0, 0, 0, 0]])
    odd = np.array([[0, 0, 0, 0], [1, 1, 1, 1]])
    assert lane.interleave(even, odd, True).tolist()[:8] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert lane.interleave(even, odd, False).tolist()[:8] == [0, 1, 0, 1, 0, 1, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.interleave(even, odd[:1], True)


def split(stream):
    words = np.asarray(stream).reshape(-1, 8)
    return words[:, 0::2], words[:, 1::2]


@pytest.mark.parametrize("even_first", [True, False])
def test_compare_lane_finds_the_order(even_first):
    sent = prbs7(400)
    stream = sent[10:330]
    first, second = split(stream)
    even, odd = (first, second) if even_first else (second, first)
    found = lane.compare_lane(sent, even, odd, max_latency=60, min_bits=254)
    assert found.errors == 0
    assert found.bits == 320
    assert found.even_first is even_first


@pytest.mark.parametrize("even_first", [True, False])
def test_compare_lane_counts_errors_in_the_better_order(even_first):
    sent = prbs7(400)
    stream = sent[10:330].copy()
    stream[[5, 100]] ^= 1
    first, second = split(stream)
    even, odd = (first, second) if even_first else (second, first)
    found = lane.compare_lane(sent, even, odd, max_latency=60, min_bits=254)
    assert found.even_first is even_first
    assert found.errors == 2


def test_compare_lane_too_few_bits_fails():
    sent = prbs7(400)
    first, second = split(sent[:128])
    with pytest.raises(Exception):
        lane.compare_lane(sent, first, second, max_latency=10, min_bits=254)


def test_ripple_of_a_known_sine():
    t = np.arange(0.0, 10e-9, STEP)
    v = 0.7 + 0.012 * np.sin(2 * np.pi * 1e9 * t)
    assert lane.ripple(t, v, 1e-9, 9e-9) == pytest.approx(0.024, rel=1e-3)
    with pytest.raises(lane.LaneError):
        lane.ripple(t, v, 20e-9, 30e-9)


def test_sign_balance_counts_ones_before_each_decision():
    period = 1.333e-9
    t, clock = square(period, 12e-9, delay=0.2e-9)
    signs = [1, 0, 1, 1, 0, 1, 1, 1]
    sign = held(t, signs, period, 0.2e-9, 50e-12)
    balance, decisions = lane.sign_balance(t, sign, clock, VDD, 0.0, 12e-9)
    # each read sits just before the next decision, so it sees the previous word's sign
    assert decisions == 8
    assert balance == pytest.approx(np.mean(signs))


def test_sampling_offsets_signs_and_edges():
    ui = 83.33e-12
    period = 2 * ui
    # rising edges 10 ps late, a 45% duty so the falling edges sit 0.9 ui later
    t = np.arange(0.0, 3e-9, 0.1e-12)
    phase = (t - 10e-12) % period
    ckd = np.where(phase < 0.9 * ui, VDD, 0.0)
    even, odd = lane.sampling_offsets(t, ckd, VDD, 0.0, ui, 2e-12, 0.2e-9, 2.8e-9)
    assert even == pytest.approx(12e-12, abs=0.2e-12)
    assert odd == pytest.approx(lane.wrap(12e-12 + 0.9 * ui, ui), abs=0.2e-12)
    assert odd == pytest.approx(12e-12 - 0.1 * ui, abs=0.2e-12)

    early, _ = lane.sampling_offsets(t, ckd, VDD, 30e-12, ui, 2e-12, 0.2e-9, 2.8e-9)
    assert early == pytest.approx(-18e-12, abs=0.2e-12)


def test_sampling_offsets_near_the_fold():
    ui = 83.33e-12
    t = np.arange(0.0, 3e-9, 0.05e-12)
    # edges alternately 41.5 and 41.8 ps late, either side of ui / 2 = 41.665 ps
    ckd = np.zeros_like(t)
    for k in range(17):
        rise = k * 2 * ui + (41.5e-12 if k % 2 else 41.8e-12)
        ckd[(t >= rise) & (t < rise + ui)] = VDD
    even, _ = lane.sampling_offsets(t, ckd, VDD, 0.0, ui, 0.0, 0.1e-9, 2.8e-9)
    assert abs(abs(even) - 41.65e-12) < 0.2e-12


def test_sampling_offsets_without_edges_fails():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(lane.LaneError):
        lane.sampling_offsets(t, np.zeros_like(t), VDD, 0.0, 83e-12, 0.0, 0.0, 1e-9)


def test_prbs_time_picks_the_period_nearest_expected():
    ui = 80e-12
    # bits 0, 127, 254 ... fall at 1 ns + m * 127 ui; bit 130 is three bits after bit 127
    assert lane.prbs_time(1e-9, 130, 11e-9, ui) == pytest.approx(1e-9 + 130 * ui, abs=1e-18)
    assert lane.prbs_time(1e-9, 130, 1e-9, ui) == pytest.approx(1e-9 + 3 * ui, abs=1e-18)
    assert lane.prbs_time(1e-9, 3, 21e-9, ui) == pytest.approx(1e-9 + 257 * ui, abs=1e-18)
    with pytest.raises(lane.LaneError):
        lane.prbs_time(np.nan, 3, 1e-9, ui)
    with pytest.raises(lane.LaneError):
        lane.prbs_time(1e-9, 3, 1e-9, 0.0)


def clock(delay, skip=None, late=None, t_end=2e-9, period=100e-12, rise=10e-12):
    """A clock with 10 ps ramps, first rising at delay; skip drops the pulse that rises then,
    and late = (time, extra) moves the fall of the pulse that rises then by extra."""
    starts = delay + period * np.arange(int(t_end / period) - 1)
    if skip is not None:
        starts = starts[np.abs(starts - skip) > 1e-12]
    falls = starts + period / 2
    if late is not None:
        falls = falls + late[1] * (np.abs(starts - late[0]) < 1e-12)
    times = np.concatenate([starts - rise / 2, starts + rise / 2,
                            falls - rise / 2, falls + rise / 2])
    levels = np.concatenate([np.zeros_like(starts), np.full_like(starts, VDD),
                             np.full_like(starts, VDD), np.zeros_like(starts)])
    order = np.argsort(times)
    t = np.arange(0.0, t_end, STEP)
    return t, np.interp(t, times[order], levels[order])


def test_crossing_difference_known_shift_both_orders():
    t, a = clock(30e-12)
    _, b = clock(33e-12)
    for first, second in ((a, b), (b, a)):
        assert lane.crossing_difference(t, first, t, second, VDD / 2, 0.2e-9) == \
            pytest.approx(3e-12, abs=0.01e-12)


def test_crossing_difference_finds_one_late_edge():
    t, a = clock(30e-12)
    _, b = clock(30e-12, late=(1.03e-9, 5e-12))
    assert lane.crossing_difference(t, a, t, b, VDD / 2, 0.2e-9) == pytest.approx(5e-12, abs=0.01e-12)


def test_crossing_difference_missing_edge_fails():
    t, a = clock(30e-12)
    _, b = clock(30e-12, skip=1.03e-9)
    with pytest.raises(lane.LaneError, match="cross"):
        lane.crossing_difference(t, a, t, b, VDD / 2, 0.2e-9)
    with pytest.raises(lane.LaneError):
        lane.crossing_difference(t, a, t, np.zeros_like(a), VDD / 2, 0.2e-9)


def test_level_difference_reads_settled_levels():
    t, a = clock(30e-12)
    b = a + 0.002
    # an offset on the settled levels, not a shift of the edges
    assert lane.level_difference(t, a, t, b, VDD / 2, 0.2e-9) == pytest.approx(0.002, abs=1e-9)
    assert lane.level_difference(t, b, t, a, VDD / 2, 0.2e-9) == pytest.approx(0.002, abs=1e-9)
    # a shifted edge moves no settled level
    _, c = clock(33e-12)
    assert lane.level_difference(t, a, t, c, VDD / 2, 0.2e-9) < 1e-9
    with pytest.raises(lane.LaneError):
        lane.level_difference(t, a, t, np.zeros_like(a), VDD / 2, 0.2e-9)


def test_largest_difference_known_step():
    t = np.arange(0.0, 1e-9, STEP)
    a = np.zeros_like(t)
    b = np.where(t > 0.5e-9, 0.003, 0.0)
    assert lane.largest_difference(t, a, t, b, 0.1e-9) == pytest.approx(0.003)
    assert lane.largest_difference(t, b, t, a, 0.1e-9) == pytest.approx(0.003)
    with pytest.raises(lane.LaneError):
        lane.largest_difference(t, a, t, b, 2e-9)
    with pytest.raises(lane.LaneError):
        lane.largest_difference(t, a, t, np.where(t > 0.5e-9, np.nan, 0.0), 0.1e-9)
