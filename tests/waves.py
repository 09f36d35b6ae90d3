import numpy as np

VDD = 0.7
EDGE = 20e-12


def square(t, rises, falls, high=VDD, edge=EDGE):
    """Trapezoidal wave crossing the middle at the given times."""
    events = sorted([(r, 1) for r in rises] + [(f, -1) for f in falls])
    v = np.full_like(t, 0.0 if events[0][1] > 0 else high)
    for time, sense in events:
        ramp = np.clip((t - time) / edge + 0.5, 0, 1)
        v = np.where(t >= time - edge / 2, high * ramp if sense > 0 else high * (1 - ramp), v)
    return v
