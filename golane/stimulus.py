from pathlib import Path

import numpy as np

from golane.bits import as_bits


def pwl_points(bits, ui, t0, rise, low, high):
    """Corner points of an NRZ stream whose bit k spans t0 + k*ui to t0 + (k+1)*ui.

    The line rests at low before t0 and holds the last bit after the stream.
    Each edge runs 0 to 100 % over rise, centred on its bit boundary.
    """
    bits = as_bits(bits)
    values = np.array([ui, t0, rise, low, high], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("pwl parameters must be finite")
    if len(bits) == 0:
        raise ValueError("pwl needs at least one bit")
    if ui <= 0 or not 0 < rise < ui:
        raise ValueError(f"need 0 < rise < ui, got rise {rise} and ui {ui}")
    if t0 < rise / 2:
        raise ValueError(f"t0 {t0} leaves no room for half an edge of {rise}")
    if low == high:
        raise ValueError("low and high levels are equal")

    times, levels = [0.0], [float(low)]
    for k, bit in enumerate(bits):
        level = float(high if bit else low)
        if level != levels[-1]:
            boundary = t0 + k * ui
            times += [boundary - rise / 2, boundary + rise / 2]
            levels += [levels[-1], level]
    times.append(t0 + len(bits) * ui)
    levels.append(levels[-1])

    if times[1] == 0.0:
        del times[0], levels[0]
    return np.array(times), np.array(levels)


def pwl(bits, ui, t0, rise, low, high):
    """The pwl(...) text of an ngspice source, four points to a line."""
    times, levels = pwl_points(bits, ui, t0, rise, low, high)
    pairs = [f"{time:.12g} {level:.12g}" for time, level in zip(times, levels)]
    lines = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def write_pwl_file(path, bits, ui, t0, rise, low, high):
    """The same points as two columns, time and value, one point a line."""
    times, levels = pwl_points(bits, ui, t0, rise, low, high)
    path = Path(path)
    path.write_text("".join(f"{time:.12g} {level:.12g}\n" for time, level in zip(times, levels)))
    return path
