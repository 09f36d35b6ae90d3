import math

import numpy as np
from scipy.integrate import trapezoid

from golane.spice import sample


def energy(t, current, volts, t_start, t_stop):
    """Energy in joules that a supply delivers between t_start and t_stop.

    current is positive when it leaves the supply's positive terminal into the
    circuit. ngspice gives a voltage source's branch current, i(vdd), as the current
    entering its positive terminal from the circuit, which is negative for a supply
    that delivers power, so pass -i(vdd). A negative result is refused because it
    means the sign was missed. volts is a number or an array on t.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape:
        raise ValueError(f"current has shape {current.shape}, not that of t {t.shape}")
    if np.ndim(volts) and np.shape(volts) != t.shape:
        raise ValueError(f"volts has shape {np.shape(volts)}, not that of t {t.shape}")
    if not t_start < t_stop:
        raise ValueError(f"empty energy window {t_start} to {t_stop}")

    inside = t[(t > t_start) & (t < t_stop)]
    grid = np.concatenate([[t_start], inside, [t_stop]])
    power = sample(t, current * np.asarray(volts, dtype=float), grid)
    joules = float(trapezoid(power, grid))
    if joules < 0:
        raise ValueError(f"supply absorbs {-joules:.4g} J, pass minus the ngspice branch current")
    return joules


def per_bit(parts, bits):
    """pJ/bit of named supplies, each given as (joules, share) where share is the
    fraction charged to this lane (1/16 for the forwarded-clock path)."""
    if not parts:
        raise ValueError("no supplies to add")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bit count must be a positive integer, got {bits!r}")
    total = 0.0
    for name, (joules, share) in parts.items():
        if not math.isfinite(joules) or joules < 0:
            raise ValueError(f"{name}: energy {joules!r} is not a finite non-negative number")
        if not 0 < share <= 1:
            raise ValueError(f"{name}: share {share!r} is outside 0 to 1")
        total += joules * share
    return total / bits * 1e12
