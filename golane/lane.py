"""Lane measurements: received bits from the rx flops, sign balance and supply ripple."""

from dataclasses import dataclass

import numpy as np

from golane.bits import compare


class LaneError(ValueError):
    pass


def rising_edges(t, v, level):
    """Times at which v crosses level upward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise LaneError("waveform too short or mismatched")
    if not np.all(np.isfinite(v)):
        raise LaneError("waveform holds a non-finite value")
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def levels_at(t, v, times, vdd):
    """Logic levels of v at the given times; a level between 25% and 75% of vdd is an error."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise LaneError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise LaneError("sampling time outside the waveform")
    values = np.interp(times, t, np.asarray(v, dtype=float))
    undecided = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if np.any(undecided):
        raise LaneError(f"{int(undecided.sum())} samples sit between logic levels")
    return (values >= 0.5 * vdd).astype(int)


def flop_words(t, clock, flops, vdd, t_from, t_to, inverted=True):
    """Bits held by a set of flops after each clock rising edge in [t_from, t_to).

    Each flop is read half a clock period after the edge that loaded it. Returns an array of
    shape (edges, len(flops)).
    """
    edges = rising_edges(t, clock, 0.5 * vdd)
    if edges.size < 3:
        raise LaneError("fewer than three clock edges")
    half = 0.5 * float(np.median(np.diff(edges)))
    chosen = edges[(edges >= t_from) & (edges < t_to) & (edges + half <= t[-1])]
    if chosen.size == 0:
        raise LaneError("no clock edge in the window")
    columns = [levels_at(t, v, chosen + half, vdd) for v in flops]
    words = np.stack(columns, axis=1)
    return 1 - words if inverted else words


def interleave(even, odd, even_first):
    """Serial stream from the even and odd deserialiser words, q0 oldest."""
    even = np.asarray(even)
    odd = np.asarray(odd)
    if even.shape != odd.shape:
        raise LaneError("even and odd words differ in shape")
    first, second = (even, odd) if even_first else (odd, even)
    stream = np.empty((even.shape[0], 2 * even.shape[1]), dtype=int)
    stream[:, 0::2] = first
    stream[:, 1::2] = second
    return stream.reshape(-1)


@dataclass
class Received:
    errors: int
    bits: int
    latency: int
    even_first: bool


def compare_lane(sent, even, odd, max_latency, min_bits):
    """Bit comparison over both even/odd orders, keeping the order with fewer errors."""
    results = []
    for even_first in (True, False):
        stream = interleave(even, odd, even_first)
        # the sent stream starts before the first received bit, so it takes the later role
        found = compare(stream, sent, max_latency, min_bits)
        results.append(Received(found.errors, found.bits, found.latency, even_first))
    return min(results, key=lambda r: (r.errors, not r.even_first))


def ripple(t, v, t_from, t_to):
    """Peak-to-peak of v in the window, volts."""
    t = np.asarray(t, dtype=float)
    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise LaneError("ripple window holds fewer than two points")
    values = np.asarray(v, dtype=float)[window]
    return float(values.max() - values.min())


def sign_balance(t, sign, clock, vdd, t_from, t_to):
    """Share of decisions that read 1, each read just before the next decision."""
    edges = rising_edges(t, clock, 0.5 * vdd)
    edges = edges[(edges >= t_from) & (edges < t_to)]
    if edges.size < 3:
        raise LaneError("fewer than three decisions in the window")
    reads = edges[1:] - 0.1 * np.diff(edges)
    ones = levels_at(t, sign, reads, vdd)
    return float(ones.mean()), int(ones.size)


def wrap(offset, ui):
    """Offset folded into [-ui/2, ui/2)."""
    return (np.asarray(offset) + 0.5 * ui) % ui - 0.5 * ui


def sampling_offsets(t, ckd, vdd, centre, ui, aperture, t_from, t_to):
    """Mean time from the eye centre to each sampler's decision, modulo one UI.

    The even sampler decides aperture after each rising edge of ckd, the odd one after
    each falling edge; bit k's eye centre lies at centre + k * ui. Positive is late.
    """
    t = np.asarray(t, dtype=float)
    ckd = np.asarray(ckd, dtype=float)
    result = []
    for wave in (ckd, vdd - ckd):
        edges = rising_edges(t, wave, 0.5 * vdd)
        edges = edges[(edges >= t_from) & (edges < t_to)]
        if edges.size < 2:
            raise LaneError("fewer than two clock edges in the window")
        offsets = wrap(edges + aperture - centre, ui)
        # keep the mean away from the fold where offsets straddle +-ui/2
        reference = offsets[0]
        result.append(float(reference + wrap(offsets - reference, ui).mean()))
    return tuple(result)


def prbs_time(t_phase, index, expected, ui, period=127):
    """Time of bit index of a periodic stream, nearest expected.

    Bits whose index is a multiple of period fall at t_phase + m * period * ui for every
    integer m; bit index falls (index mod period) bits after one of them.
    """
    if not ui > 0 or period < 1:
        raise LaneError("ui and period must be positive")
    if not all(np.isfinite([t_phase, expected])):
        raise LaneError("times must be finite")
    base = t_phase + index * ui
    step = period * ui
    return base + round((expected - base) / step) * step


def crossings(t, v, level, t_from):
    """Times at which v crosses level after t_from, rising and falling, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rising = rising_edges(t, v, level)
    falling = rising_edges(t, 2 * level - v, level)
    return rising[rising >= t_from], falling[falling >= t_from]


def crossing_difference(t_a, v_a, t_b, v_b, level, t_from):
    """Largest time between matching crossings of two runs of one waveform.

    The k-th crossing of one run is paired with the k-th crossing of the other in the same
    direction, so the runs must cross equally often and a missing or extra edge fails.
    """
    largest = 0.0
    for a, b in zip(crossings(t_a, v_a, level, t_from), crossings(t_b, v_b, level, t_from)):
        if a.size != b.size:
            raise LaneError(f"the runs cross {a.size} and {b.size} times after {t_from:.3g} s")
        if a.size == 0:
            raise LaneError(f"no crossing after {t_from:.3g} s")
        largest = max(largest, float(np.max(np.abs(a - b))))
    return largest


def level_difference(t_a, v_a, t_b, v_b, level, t_from):
    """Largest difference of two runs of one waveform halfway between b's crossings, where
    the waveform holds a bit's level."""
    edges = np.sort(np.concatenate(crossings(t_b, v_b, level, t_from)))
    if edges.size < 2:
        raise LaneError(f"fewer than two crossings after {t_from:.3g} s")
    middles = 0.5 * (edges[1:] + edges[:-1])
    end = min(np.asarray(t_a)[-1], np.asarray(t_b)[-1])
    middles = middles[middles <= end]
    values_a = np.interp(middles, np.asarray(t_a, dtype=float), np.asarray(v_a, dtype=float))
    values_b = np.interp(middles, np.asarray(t_b, dtype=float), np.asarray(v_b, dtype=float))
    return float(np.max(np.abs(values_a - values_b)))


def largest_difference(t_a, v_a, t_b, v_b, t_from, step=1e-12):
    """Largest difference of two runs of one waveform on a common time grid after t_from."""
    t_a = np.asarray(t_a, dtype=float)
    t_b = np.asarray(t_b, dtype=float)
    end = min(t_a[-1], t_b[-1])
    if not t_from < end:
        raise LaneError("the runs end before the window starts")
    grid = np.arange(t_from, end, step)
    difference = np.interp(grid, t_a, np.asarray(v_a, dtype=float)) - \
        np.interp(grid, t_b, np.asarray(v_b, dtype=float))
    if not np.all(np.isfinite(difference)):
        raise LaneError("a waveform holds a non-finite value")
    return float(np.max(np.abs(difference)))
