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

# rx_divider's cycle is four periods of ck, and the line's delay moves with its phase by up to
# 0.1 ps, so a run cut from a sweep releases the divider to meet each step in the phase that
# it has in the whole sweep. the divider starts after two periods of clock, and at least two
# periods before the first step
DIVIDER_HALVES = 8
FIRST_COUNT = 2
COUNT_LEAD = 4

# from the fall of the reset source to the first ckd edge that the divider takes: rst crossed
# its middle 25 to 35 ps after the source began to fall, and the divider took an edge 37 ps
# after that at tt but not one 8 ps after at ff
RESET_LEAD = 55e-12

# a sweep is cut into runs of at most this length, each from its own start-up, so that the
# last runs of a sign-off leave no long tail on one core
LONGEST = 12e-9

DRIFT_CODES = (0, 47, LAST)
# the clock receiver's coupling settles before any code is measured
DRIFT_SETTLE = 2.0e-9


class ScheduleError(ValueError):
    pass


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


def up_schedule(clock, bounds, first, last, start=2 * START_PERIODS):
    """Steps up from first to last, the first step before ck edge start."""
    schedule = [(0.0, first)]
    half = start
    for code in range(first + 1, last + 1):
        schedule.append((clock.change(half), code))
        half += hold_halves(bounds[code])
    return schedule, clock.edge(half) + PERIOD / 4, bounds[last] + PERIOD


def divider_start(sweep_half, counted):
    """The ck edge of a run's first step, and that whose ckd edge its divider must take
    first, so that the step meets the divider in the phase it has at edge sweep_half of a
    sweep whose divider took the ckd edge of edge counted first. The step keeps its ck
    direction and comes at least COUNT_LEAD half periods after the divider starts."""
    start = 2 * START_PERIODS + (sweep_half - 2 * START_PERIODS) % 2
    while True:
        count = (start - sweep_half + counted) % DIVIDER_HALVES
        if FIRST_COUNT <= count <= start - COUNT_LEAD:
            return start, count
        start += 2


def up_pieces(clock, bounds, first, last, counted, longest=LONGEST):
    """The sweep up from first to last, whose divider takes the ckd edge of ck edge counted
    first, cut into the fewest runs of at most longest, as (first, last, plan, count) in
    code order, count being the ck edge whose ckd edge the run's divider must take first.
    Each run starts at the code where the one below it stops, and meets every step on the
    same ck direction and in the same divider phase as the whole sweep."""
    halves = {first + 1: 2 * START_PERIODS}
    for code in range(first + 1, last):
        halves[code + 1] = halves[code] + hold_halves(bounds[code])
    end = halves[last] + hold_halves(bounds[last])

    def piece(low, high):
        start, count = divider_start(halves[low + 1], counted)
        return low, high, up_schedule(clock, bounds, low, high, start), count

    for runs in range(1, last - first + 1):
        cuts = [first]
        for k in range(1, runs):
            target = halves[first + 1] + k * (end - halves[first + 1]) / runs
            cuts.append(min(range(cuts[-1] + 1, last - runs + k + 1),
                            key=lambda code: abs(halves[code + 1] - target)))
        pieces = [piece(low, high) for low, high in zip(cuts, cuts[1:] + [last])]
        if max(plan[1] for _, _, plan, _ in pieces) <= longest:
            return pieces
    raise ScheduleError(f"one step up from {first} to {last} is longer than {longest:.3e} s")


def release_time(clock, count, delay):
    """Fall of the divider's reset source that puts its first taken edge, the ckd edge of ck
    edge count at a line delay of delay, half a period from the edges before and after."""
    return clock.edge(count) + delay - PERIOD / 2 - RESET_LEAD


def first_count(wave, clock, delay, release, vdd):
    """The ck edge whose ckd edge rx_divider took first after its reset source fell at
    release, found from the first change of ck3 and the ckd edge before it, at a line delay
    of about delay."""
    for name in ("time", "v(ckd)", "v(ck3)"):
        if name not in wave:
            raise ScheduleError(f"the waveform lacks {name}")
    t = wave["time"]
    changes, _ = delay_steps.crossings(t, wave["v(ck3)"], 0.5 * vdd)
    changes = changes[changes > release]
    if len(changes) == 0:
        raise ScheduleError("rx_divider never counts after its release")
    arrivals, _ = delay_steps.crossings(t, wave["v(ckd)"], 0.5 * vdd)
    arrivals = arrivals[arrivals < changes[0]]
    if len(arrivals) == 0 or changes[0] - arrivals[-1] > PERIOD / 2:
        raise ScheduleError(f"no ckd edge within half a period before ck3 changes at "
                            f"{changes[0]:.4e} s")
    half = (arrivals[-1] - delay - clock.edge(0)) / (PERIOD / 2)
    count = round(half)
    if abs(half - count) > 0.25 or count % 2:
        raise ScheduleError(f"rx_divider first took the ckd edge at {arrivals[-1]:.4e} s, "
                            f"{half:.2f} half periods after ck starts, not a rising one")
    return count


def down_schedule(clock, bounds, first=LAST, last=0):
    """Steps down from first to last, DOWN_HOLD apart, at the clock phases of one sweep
    down from LAST. A run that stops above code 0 holds its last code for DOWN_HOLD, as the
    sweep does, and code 0 is held for certain edges; each run then waits out the flight."""
    schedule = [(0.0, first)]
    time = clock.change(2 * START_PERIODS) + ((LAST - first) * DOWN_HOLD) % PERIOD
    for code in range(first - 1, last - 1, -1):
        schedule.append((time, code))
        time += DOWN_HOLD
    if last == 0:
        time += hold_periods(bounds[0]) * PERIOD - DOWN_HOLD
    return schedule, time + bounds[first] + PERIOD, bounds[first] + PERIOD


def down_pieces(clock, bounds, longest=LONGEST):
    """The sweep down from LAST to 0 cut into the fewest runs of at most longest, as
    (first, last, plan) from the top."""
    for runs in range(1, LAST + 1):
        cuts = [LAST - round(k * LAST / runs) for k in range(runs + 1)]
        pieces = [(high, low, down_schedule(clock, bounds, high, low))
                  for high, low in zip(cuts, cuts[1:])]
        if max(plan[1] for _, _, plan in pieces) <= longest:
            return pieces
    raise ScheduleError(f"one step down is longer than {longest:.3e} s")


def drift_schedule(clock, bounds):
    schedule = [(0.0, DRIFT_CODES[0])]
    periods = round(DRIFT_SETTLE / PERIOD)
    for before, code in zip(DRIFT_CODES, DRIFT_CODES[1:]):
        periods += hold_periods(bounds[before])
        schedule.append((clock.change(2 * periods), code))
    periods += hold_periods(bounds[DRIFT_CODES[-1]])
    return schedule, clock.edge(2 * periods) + bounds[LAST] + PERIOD / 4, bounds[LAST] + PERIOD
