"""Drift of the clock path (clock_receiver and delay_line) over supply and temperature.

The path delay at a code is the pad's rising mid crossing to the ckd edge it launches. The
lane locks within half a UI of the middle of the range, so drift counts at the code whose
delay is the middle delay plus half a UI.
"""

from dataclasses import dataclass

import numpy as np

from golane import delay_steps


class DriftError(ValueError):
    pass


@dataclass
class Paths:
    delays_ps: np.ndarray  # points by codes
    spread_ps: np.ndarray  # largest minus smallest over the points, by code


@dataclass
class Drift:
    lock_code: float
    drift_ps: float


def path_delays(waves, supplies, schedule, codes, table_ps, period, start, flight):
    """Pad-to-ckd delay in ps at each point (wave at its supply) and code of the schedule,
    from the last certain ckd rising edge of each code.

    The runs start from zero with the supply ramped, so edges pair by window around the
    table's delay, carrying the point's own error from edge to edge. Any edge left unpaired
    after start fails, and so does a line delay under half or over twice the table's.
    """
    if [code for _, code in schedule] != list(codes):
        raise DriftError("the schedule does not hold the drift codes in order")
    def estimate(code):
        return 1e-12 * table_ps[code]

    if not waves or len(waves) != len(supplies):
        raise DriftError("no drift runs, or not one supply for each")
    delays = []
    for wave, vdd in zip(waves, supplies):
        if "v(pad)" not in wave:
            raise DriftError("a drift waveform lacks v(pad)")
        try:
            records, runts, unpaired = delay_steps.edges(wave, schedule, vdd, period, start,
                                                         flight, estimate, track=True)
        except delay_steps.StepError as error:
            raise DriftError(str(error)) from None
        if runts or unpaired:
            raise DriftError(f"{runts} runt pulses and {len(unpaired)} unpaired edges at ckd "
                             f"or ckdb at {vdd} V")
        t = wave["time"]
        late = t > t[-1] - 4 * period
        pad = wave["v(pad)"]
        pad_times, pad_directions = delay_steps.crossings(
            t, pad, 0.5 * (pad[late].max() + pad[late].min()))
        pad_rising = pad_times[pad_directions > 0]

        row = []
        for code in codes:
            found = [r for r in records if r.signal == "ckd" and r.direction > 0
                     and r.codes == (code,)]
            if not found:
                raise DriftError(f"no certain ckd edge at code {code} at {vdd} V")
            edge = found[-1]
            if not 0.5 < 1e12 * edge.delay / table_ps[code] < 2:
                raise DriftError(f"line delay {1e12 * edge.delay:.1f} ps at code {code} against "
                                 f"the table's {table_ps[code]:.1f} ps, so edges have slipped")
            before = pad_rising[pad_rising < edge.launch]
            if len(before) == 0 or edge.launch - before[-1] > 0.5 * period:
                raise DriftError(f"no pad edge within half a period before ck at "
                                 f"{edge.launch:.4e} s")
            row.append(1e12 * (edge.launch + edge.delay - before[-1]))
        delays.append(row)
    delays = np.array(delays)
    return Paths(delays, delays.max(axis=0) - delays.min(axis=0))


def drift_at_lock(paths, codes, table_ps, ui):
    """Drift at the highest lock code, the first code whose delay reaches the middle delay
    plus half a UI, interpolated in code between the measured codes."""
    table_ps = np.asarray(table_ps, dtype=float)
    target = 0.5 * (table_ps[0] + table_ps[-1]) + 0.5e12 * ui
    if target > table_ps[-1]:
        raise DriftError(f"the range {table_ps[-1] - table_ps[0]:.1f} ps is under one UI")
    above = int(np.argmax(table_ps >= target))
    below = table_ps[above - 1]
    lock = above - 1 + (target - below) / (table_ps[above] - below)
    return Drift(lock, float(np.interp(lock, codes, paths.spread_ps)))
