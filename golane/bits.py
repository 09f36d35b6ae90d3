from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Comparison:
    errors: int
    bits: int
    latency: int


def as_bits(values, name="bits"):
    """A 1-D array of 0 and 1, from ints, bools or floats that are exactly 0 or 1."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric 0 and 1, got dtype {array.dtype}")
    if not np.all((array == 0) | (array == 1)):
        bad = array[~((array == 0) | (array == 1))][0]
        raise ValueError(f"{name} holds {bad!r}, not a bit")
    return array.astype(np.uint8)


def compare(sent, received, max_latency, min_bits):
    """Errors at the latency 0..max_latency with the fewest, where received[k] is sent[k - latency].

    Every latency in the range must overlap at least min_bits bits, and a tie goes
    to the smallest latency.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, got {max_latency!r}")
    if not isinstance(min_bits, (int, np.integer)) or min_bits < 1:
        raise ValueError(f"min_bits must be a positive integer, got {min_bits!r}")
    shortest = min(len(received) - max_latency, len(sent))
    if shortest < min_bits:
        raise ValueError(f"only {max(shortest, 0)} bits overlap at latency {max_latency}, "
                         f"fewer than the {min_bits} required")

    best = None
    for latency in range(max_latency + 1):
        count = min(len(received) - latency, len(sent))
        errors = int(np.count_nonzero(received[latency:latency + count] != sent[:count]))
        if best is None or errors < best.errors:
            best = Comparison(errors, count, latency)
    return best
