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
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = as_bits(bits)
    search = list(search)
    if len(bits) < MIN_BITS:
        raise ValueError(f"eye needs at least {MIN_BITS} bits, got {len(bits)}")
    if bits.min() == bits.max():
        raise ValueError("eye needs both ones and zeros among the sent bits")
    if not search or search != list(range(search[0], search[0] + len(search))):
        raise ValueError(f"search must be consecutive integer latencies, got {search}")
    if not isinstance(phases, (int, np.integer)) or phases < 2:
        raise ValueError(f"phases must be an integer of at least 2, got {phases!r}")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if np.ndim(ref) and np.shape(ref) != t.shape:
        raise ValueError(f"ref has shape {np.shape(ref)}, not that of t {t.shape}")
    signal = v - np.asarray(ref, dtype=float)

    # fold over the grid
    grid = offsets(ui, phases, search)
    times = t_first + grid[:, None] + np.arange(len(bits))[None, :] * ui
    samples = sample(t, signal, times)
    lowest_one = samples[:, bits == 1].min(axis=1)
    highest_zero = samples[:, bits == 0].max(axis=1)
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
