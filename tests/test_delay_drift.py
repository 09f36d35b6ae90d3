import numpy as np
import pytest

from golane import delay_drift
from golane.delay_drift import DriftError

PERIOD = 1 / 6e9
UI = PERIOD / 2
STEP = 1e-12
VDD = 0.7
CODES = (0, 47, 94)
SCHEDULE = [(0.0, 0), (1.2e-9, 47), (2.2e-9, 94)]
# over a period above code 40 or so, so that edges pair by count
TABLE = [100.0 + 2.0 * code for code in range(95)]
PIN_LAG = 30e-12
START = 0.5e-9
FLIGHT = 600e-12


def square(t, rises, falls, high):
    """Trapezoidal wave crossing the middle at the given times."""
    events = sorted([(r, 1) for r in rises] + [(f, -1) for f in falls])
    v = np.full_like(t, 0.0 if not events or events[0][1] > 0 else high)
    for time, sense in events:
        ramp = np.clip((t - time) / 20e-12 + 0.5, 0, 1)
        v = np.where(t >= time - 10e-12, high * ramp if sense > 0 else high * (1 - ramp), v)
    return v


def point(receiver_ps, scale, supply=VDD):
    """One supply and temperature point: the line's delay is the table times scale."""
    t = np.arange(0, 3.4e-9, STEP)
    pad = 20e-12 + PERIOD * np.arange(19)
    ck = pad + 1e-12 * receiver_ps
    times = [time + PIN_LAG for time, _ in SCHEDULE]

    def delayed(launches):
        codes = [SCHEDULE[np.searchsorted(times, c, side="right") - 1][1] for c in launches]
        return [c + 1e-12 * TABLE[code] * scale for c, code in zip(launches, codes)]

    ckd_rises, ckd_falls = delayed(ck), delayed(ck + PERIOD / 2)
    wave = {"time": t, "v(pad)": square(t, pad, pad + PERIOD / 2, 0.35),
            "v(ck)": square(t, ck, ck + PERIOD / 2, supply),
            "v(ckd)": square(t, ckd_rises, ckd_falls, supply),
            "v(ckdb)": square(t, ckd_falls, ckd_rises, supply)}
    count = np.full_like(t, float(SCHEDULE[0][1]))
    for (_, old), (time, new) in zip(SCHEDULE, SCHEDULE[1:]):
        count += (new - old) * np.clip((t - time - PIN_LAG) / 20e-12 + 0.5, 0, 1)
    wave["code"] = count
    return wave


def paths(waves, supplies=None):
    return delay_drift.path_delays(waves, supplies or [VDD] * len(waves), SCHEDULE, CODES,
                                   TABLE, PERIOD, START, FLIGHT)


def test_path_delays_known_answer():
    found = paths([point(30, 1.0), point(40, 1.15, 0.665)], [VDD, 0.665])
    assert found.delays_ps[0] == pytest.approx([30 + TABLE[c] for c in CODES], abs=0.1)
    assert found.delays_ps[1] == pytest.approx([40 + 1.15 * TABLE[c] for c in CODES], abs=0.1)
    # the slow point is more than a period later at the top code
    assert found.spread_ps[-1] == pytest.approx(10 + 0.15 * TABLE[94], abs=0.1)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_spread_takes_largest_and_smallest_in_either_order(order):
    points = [point(30, 1.0), point(35, 1.1), point(45, 1.2)]
    found = paths([points[k] for k in order])
    assert found.spread_ps[0] == pytest.approx(15 + 0.2 * TABLE[0], abs=0.1)


def test_faster_point_gives_the_same_spread():
    # a point faster than the table, so the drift's sign does not matter
    found = paths([point(30, 1.0), point(25, 0.8)])
    assert found.spread_ps[1] == pytest.approx(5 + 0.2 * TABLE[47], abs=0.1)


def test_drift_at_lock():
    found = delay_drift.Paths(np.zeros((2, 3)), np.array([20.0, 60.0, 100.0]))
    drift = delay_drift.drift_at_lock(found, CODES, TABLE, UI)
    # middle 194 ps, plus 41.67 ps, is code 67.8
    assert drift.lock_code == pytest.approx(67.833, abs=0.01)
    assert drift.drift_ps == pytest.approx(60 + 40 * (drift.lock_code - 47) / 47, abs=0.01)


def test_short_range_fails():
    found = delay_drift.Paths(np.zeros((2, 3)), np.ones(3))
    with pytest.raises(DriftError, match="under one UI"):
        delay_drift.drift_at_lock(found, CODES, [100 + 0.5 * c for c in range(95)], UI)


def test_lock_code_is_the_first_to_reach_the_target():
    # a reversal above the target leaves the lock code where it was
    table = list(TABLE)
    table[80] = table[79] - 1
    drift = delay_drift.drift_at_lock(delay_drift.Paths(None, np.ones(3)), CODES, table, UI)
    assert drift.lock_code == pytest.approx(67.833, abs=0.01)


def test_slipped_edge_count_fails():
    # a point whose line is under half the table's delay, as when an edge pairs with the
    # one launched a period earlier
    with pytest.raises(DriftError, match="slipped"):
        paths([point(30, 1.0), point(30, 0.4)])


@pytest.mark.parametrize("name", ["v(ckd)", "v(pad)"])
def test_missing_vector_fails(name):
    wave = point(30, 1.0)
    del wave[name]
    with pytest.raises(DriftError, match="lacks"):
        paths([wave])


def test_run_that_stops_early_fails():
    wave = point(30, 1.0)
    keep = wave["time"] < 2.4e-9
    wave = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(DriftError):
        paths([wave])


def test_no_runs_fail():
    with pytest.raises(DriftError, match="no drift runs"):
        paths([])
