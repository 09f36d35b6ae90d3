from dataclasses import dataclass

import numpy as np

from golane.bits import as_bits
from golane.spice import sample

MIN_BITS = 16


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    centre: float
    opening: np.ndarray


def offsets(ui, phases, search):
    """Sampling offsets from t_first for bit 0: the middle of each of phases slots
    of a UI, for every latency in search."""
    slots = (np.arange(phases) + 0.5) / phases
    return np.concatenate([(latency + slots) * ui for latency in search])


def _runs(mask):
    edges = np.diff(np.concatenate([[0], mask.astype(int), [0]]))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


@dataclass(frozen=True)
class Segment:
    """One waveform of a fold: v - ref over time t, carrying bits whose bit 0 nominally
    starts at t_first."""
    t: np.ndarray
    v: np.ndarray
    ref: object
    bits: np.ndarray
    t_first: float


def eye(t, v, ref, ui, bits, t_first, phases=64, search=range(-2, 3)):
    """Eye of v - ref for sent bits whose bit 0 nominally starts at t_first.

    Bit k is sampled at t_first + k*ui + s for every offset s of a grid that covers
    the latencies in search in steps of ui/phases. The opening at s is the lowest
    sample among ones minus the highest among zeros, and height is the opening at the
    best offset. width_ui is the share of a UI, contiguous around the best offset, over
    which every one lies above ref and every zero below it, the pass window of a
    decision at ref. centre is the middle of the widest run of the best opening, so
    bit k is best sampled at t_first + centre + k*ui. opening holds the whole grid, in
    the order of offsets().
    """
    return fold([Segment(t, v, ref, bits, t_first)], ui, phases, search)


def fold(segments, ui, phases=64, search=range(-2, 3)):
    """Eye over several waveforms on one grid of offsets from each segment's t_first, as eye()
    describes for one: the lowest one and the highest zero are taken over every segment."""
    search = list(search)
    if not segments:
        raise ValueError("fold needs at least one segment")
    if not search or search != list(range(search[0], search[0] + len(search))):
        raise ValueError(f"search must be consecutive integer latencies, got {search}")
    if not isinstance(phases, (int, np.integer)) or phases < 2:
        raise ValueError(f"phases must be an integer of at least 2, got {phases!r}")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    grid = offsets(ui, phases, search)
    lowest_one = np.full(grid.size, np.inf)
    highest_zero = np.full(grid.size, -np.inf)
    for segment in segments:
        ones, zeros = _extremes(segment, ui, grid)
        lowest_one = np.minimum(lowest_one, ones)
        highest_zero = np.maximum(highest_zero, zeros)
    opening = lowest_one - highest_zero
    decided = (lowest_one > 0) & (highest_zero < 0)

    # widest run of the best opening
    # a 1 nV tolerance keeps rounding noise from splitting a flat top
    top = np.isclose(opening, opening.max(), rtol=0, atol=1e-9)
    start, stop = max(_runs(top), key=lambda run: run[1] - run[0])
    best = (start + stop - 1) // 2
    centre = (grid[start] + grid[stop - 1]) / 2

    # phases around the best at which a decision at ref passes
    width = 0
    if decided[best]:
        start, stop = next(run for run in _runs(decided) if run[0] <= best < run[1])
        width = min(stop - start, phases)
        if width < phases and (start == 0 or stop == len(grid)):
            raise ValueError("the open eye runs off the searched latencies, widen search")

    return Eye(float(opening[best]), width / phases, float(centre), opening)


def _extremes(segment, ui, grid):
    """Lowest sample among ones and highest among zeros at each offset of the grid."""
    t = np.asarray(segment.t, dtype=float)
    v = np.asarray(segment.v, dtype=float)
    bits = as_bits(segment.bits)
    if len(bits) < MIN_BITS:
        raise ValueError(f"eye needs at least {MIN_BITS} bits, got {len(bits)}")
    if bits.min() == bits.max():
        raise ValueError("eye needs both ones and zeros among the sent bits")
    if np.ndim(segment.ref) and np.shape(segment.ref) != t.shape:
        raise ValueError(f"ref has shape {np.shape(segment.ref)}, not that of t {t.shape}")
    signal = v - np.asarray(segment.ref, dtype=float)
    times = segment.t_first + grid[:, None] + np.arange(len(bits))[None, :] * ui
    samples = sample(t, signal, times)
    return samples[:, bits == 1].min(axis=1), samples[:, bits == 0].max(axis=1)
