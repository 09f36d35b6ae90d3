"""Pin schedules of the delay_tracking bench, against a running clock.

A schedule is a list of (source time, code), the first at time 0 with the starting code.
Every run stops a quarter period clear of a clock edge, because a source breakpoint at the
stop time aborted a run.
"""

from golane import delay_steps
from golane.delay_bench import EDGE, LAST, PERIOD

CLOCK_START = 300e-12
START_PERIODS = 5

# the pins are placed to settle this long before the ck edge at the line's input, 5 ps
# beyond the flight window's lead, so that the edge launched there saw only the new code
PIN_LEAD = delay_steps.LEAD + 5e-12

# an up step holds its code for whole half periods past its delay bound, this margin, the pin
# lead and one more half period, so that the first edge launched by each ck direction after
# the step is certain. a drift code is held for whole periods past its bound, this margin and
# one more period, because the first edge after a jump of 47 units came out 2.7 ps late at tt
# and the last certain edge is used
HOLD_MARGIN = 40e-12

DOWN_HOLD = 1.3 * PERIOD

DRIFT_CODES = (0, 47, LAST)
# the clock receiver's coupling settles before any code is measured
DRIFT_SETTLE = 2.0e-9


class Clock:
    """Source time of a pin change whose pins settle PIN_LEAD before ck edge h at the line's
    input, counted in half periods (even h rising, odd falling), from the lags seen in the
    pre-run."""

    def __init__(self, rise_lag=0.0, fall_lag=0.0, pin_lag=EDGE):
        self.lags = (rise_lag, fall_lag)
        self.pin_lag = pin_lag

    def edge(self, half):
        return CLOCK_START + half * PERIOD / 2 + self.lags[half % 2]

    def change(self, half):
        return self.edge(half) - PIN_LEAD - self.pin_lag


def bounds_of(delay0, delay_last, factor):
    return [factor * (delay0 + code * (delay_last - delay0) / LAST) for code in range(LAST + 1)]


def hold_periods(bound):
    periods = 1
    while periods * PERIOD <= bound + HOLD_MARGIN + PERIOD:
        periods += 1
    return periods


def hold_halves(bound):
    halves = 1
    while halves * PERIOD / 2 <= bound + HOLD_MARGIN + PIN_LEAD + PERIOD / 2:
        halves += 1
    return halves


def bound_schedule(clock):
    """The pre-run: code 0, then the last code reached in quarters a period apart, because
    one jump squeezed the pulses in flight until they vanished at ss with doubled wire loads.
    The last code is held for 6 periods, enough for a delay up to about 950 ps. Returns the
    schedule, the stop time and the longest flight."""
    schedule = [(0.0, 0)] + [(clock.change(2 * (START_PERIODS + k)), round(LAST * (k + 1) / 4))
                             for k in range(4)]
    return schedule, clock.edge(2 * (START_PERIODS + 9)) + PERIOD / 4, 6 * PERIOD


def up_schedule(clock, bounds, first, last):
    schedule = [(0.0, first)]
    half = 2 * START_PERIODS
    for code in range(first + 1, last + 1):
        schedule.append((clock.change(half), code))
        half += hold_halves(bounds[code])
    return schedule, clock.edge(half) + PERIOD / 4, bounds[last] + PERIOD


def down_schedule(clock, bounds):
    schedule = [(0.0, LAST)]
    time = clock.change(2 * START_PERIODS)
    for code in range(LAST - 1, -1, -1):
        schedule.append((time, code))
        time += DOWN_HOLD
    t_end = time - DOWN_HOLD + hold_periods(bounds[0]) * PERIOD + bounds[LAST] + PERIOD
    return schedule, t_end, bounds[LAST] + PERIOD


def drift_schedule(clock, bounds):
    schedule = [(0.0, DRIFT_CODES[0])]
    periods = round(DRIFT_SETTLE / PERIOD)
    for before, code in zip(DRIFT_CODES, DRIFT_CODES[1:]):
        periods += hold_periods(bounds[before])
        schedule.append((clock.change(2 * periods), code))
    periods += hold_periods(bounds[DRIFT_CODES[-1]])
    return schedule, clock.edge(2 * periods) + bounds[LAST] + PERIOD / 4, bounds[LAST] + PERIOD
