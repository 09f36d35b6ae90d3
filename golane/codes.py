"""Delay code that puts the samplers' decisions at the eye centre."""

import numpy as np

from golane.delay_table import CODES


# trims stay at their middle code (10000) while the lane is simulated without mismatch
MIDDLE_TRIM = 16


class CodeError(ValueError):
    pass


def thermometer(code):
    """(pin, level) of the delay line's thermometer pins u1 to u94 at a code: pin u_k is high
    for every code from k."""
    if not 0 <= code < CODES or code != int(code):
        raise CodeError(f"delay code {code!r} is not one of 0 to {CODES - 1}")
    return [(f"u{unit}", unit <= code) for unit in range(1, CODES)]


def table_key(corner, wire):
    """Key of a corner's codes: the corner's name, with the wire-load factor where it is not 1."""
    if not wire > 0:
        raise CodeError(f"wire-load factor {wire!r} is not positive")
    return corner if wire == 1 else f"{corner}_wire{wire:g}"


def choose_code(delays, start, offset, ui, start_delay=None):
    """Code whose delay moves the decisions of a run at code start by -offset, modulo one UI.

    delays[code] is the delay line's delay at each code (same unit as offset and ui), offset
    is how late the decisions sat after the eye centre in the run at start. Either sampler can
    take any bit, so every target delay - offset + k * ui serves; the one nearest the middle of
    the line's range is kept, leaving room to track both ways. start_delay, where given, is the
    delay of the line that the run used at its code, when that line was another.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise CodeError("the delay table must be a finite sequence of two or more delays")
    if start_delay is None:
        if not 0 <= start < delays.size:
            raise CodeError(f"start code {start} is outside the table")
        start_delay = delays[start]
    elif not np.isfinite(start_delay):
        raise CodeError("the start delay must be finite")
    if not np.isfinite(offset) or not ui > 0:
        raise CodeError("offset must be finite and ui positive")

    low, high = delays.min(), delays.max()
    base = start_delay - offset
    middle = 0.5 * (low + high)
    targets = base + ui * np.arange(np.floor((low - base) / ui), np.ceil((high - base) / ui) + 1)
    targets = targets[(targets >= low) & (targets <= high)]
    if targets.size == 0:
        raise CodeError("the delay line's range is shorter than one UI")
    target = targets[np.argmin(np.abs(targets - middle))]
    return int(np.argmin(np.abs(delays - target)))
