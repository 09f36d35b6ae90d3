"""Code steps of the delay line on a running clock: misplaced edges and runt pulses.

Every unit follows its own thermometer pin directly, so an output edge can only have seen the
codes that the pins held during its flight, from a little before its launch at ck until its
arrival. It must land within one step of the delay of one of those codes.
"""

import math
from dataclasses import dataclass

import numpy as np

from golane.delay_table import CODES

# the first stages load the edge from this long before its launch at ck
LEAD = 20e-12

# a step under this is solver noise of a tenth of a ps or so, not a code's own step, so the
# tolerance never falls below it
STEP_FLOOR = 0.5e-12

# a legitimate pulse at ckd is a half period long, shortened at a code step by no more than
# the step itself, so one under 60% of a half period is a runt. a pulse whose extreme stays
# outside the outer 10% of the supply never reached its rail
RUNT_WIDTH = 0.6
RAIL_BAND = 0.1

# direction of the output edge launched by a ck edge of each direction
OUTPUTS = {"ckd": +1, "ckdb": -1}


class StepError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    signal: str
    direction: int  # of the ck edge that launched it
    launch: float
    delay: float
    codes: tuple  # every code the pins held in its flight
    changes: tuple  # (old, new) of each pin change in its flight, or of the one that set its code

    @property
    def certain(self):
        return len(self.codes) == 1


def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) at which v crosses level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = v[index] / (v[index] - v[index + 1])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def runts(t, v, vdd, period, start):
    """Crossings of v with every runt pulse taken out, and the count of runts after start.

    A runt is a pulse between two crossings that is shorter than RUNT_WIDTH of a half period
    or whose extreme does not reach within RAIL_BAND of its rail. The shortest runt goes
    first and its neighbours merge, so a notch inside a pulse counts once.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times, directions = crossings(t, v, 0.5 * vdd)
    times, directions = list(times), list(directions)
    bounds = np.searchsorted(t, times)
    extremes = []
    for k in range(len(times) - 1):
        inside = v[bounds[k]:bounds[k + 1]]
        if len(inside) == 0:
            extremes.append(0.5 * vdd)
        else:
            extremes.append(inside.max() if directions[k] > 0 else inside.min())

    def bad(k):
        reached = (extremes[k] >= (1 - RAIL_BAND) * vdd if directions[k] > 0
                   else extremes[k] <= RAIL_BAND * vdd)
        return times[k + 1] - times[k] < RUNT_WIDTH * 0.5 * period or not reached

    count = 0
    while True:
        found = [k for k in range(len(extremes)) if bad(k)]
        if not found:
            break
        k = min(found, key=lambda k: times[k + 1] - times[k])
        count += times[k] >= start
        if 0 < k < len(extremes) - 1:
            merged = (max if directions[k - 1] > 0 else min)(extremes[k - 1], extremes[k + 1])
            extremes[k - 1:k + 2] = [merged]
        elif k == 0:
            del extremes[0:2]
        else:
            del extremes[k - 1:k + 1]
        del times[k:k + 2]
        del directions[k:k + 2]
    return np.array(times), np.array(directions, dtype=int), count


def read_schedule(path):
    """Pin changes as (time in s, code), the first at time 0 with the starting code."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise StepError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, code = float(words[0]), int(words[1])
        except ValueError:
            raise StepError(f"{path}:{number}: expected 'time code', "
                            f"got {line.strip()!r}") from None
        if not 0 <= code < CODES or not math.isfinite(time):
            raise StepError(f"{path}:{number}: code or time out of range in {line.strip()!r}")
        if rows and time <= rows[-1][0]:
            raise StepError(f"{path}:{number}: times must increase")
        rows.append((time, code))
    if not rows:
        raise StepError(f"{path}: no pin changes")
    if rows[0][0] != 0:
        raise StepError(f"{path}: the first line must give the code at time 0")
    return rows


def pin_changes(wave, schedule):
    """When each change of the schedule reached the line's pins, as (first, last) times.

    The waveform's "code" is the count of thermometer pins that are high (their sum over the
    supply). A step moves one pin, and the change is where the count crosses halfway between
    the two codes, its pin's mid crossing. Pins that move together from one driver cross
    halfway together, so a change of several units is taken at the same level. first and last
    are then equal; held() takes both codes as held at that instant.
    """
    for name in ("time", "code"):
        if name not in wave:
            raise StepError(f"the waveform lacks {name}")
    t = wave["time"]
    changes = []
    for index in range(1, len(schedule)):
        time, code = schedule[index]
        old = schedule[index - 1][1]
        if code == old:
            raise StepError(f"the change at {time:.4e} s keeps code {code}")
        end = schedule[index + 1][0] if index + 1 < len(schedule) else t[-1]
        times, directions = crossings(t, wave["code"], 0.5 * (old + code))
        hits = times[(times >= time) & (times < end) & (directions == (1 if code > old else -1))]
        if len(hits) == 0:
            raise StepError(f"the pins never follow the change to {code} at {time:.4e} s")
        changes.append((hits[0], hits[0]))
    return changes


def held(schedule, changes, first, last):
    """Indices into schedule of every code that the pins held at some time in [first, last]."""
    found = []
    for index in range(len(schedule)):
        since = changes[index - 1][0] if index > 0 else -math.inf
        until = changes[index][1] if index < len(changes) else math.inf
        if since <= last and until >= first:
            found.append(index)
    return found


def pair_by_count(launched, arrived, due):
    """The clock is quiet before its first edge, so the n-th launch causes the n-th arrival
    whatever the delay, as long as no edge is lost. Arrivals before the first launch are
    the line settling at start-up."""
    if len(launched):
        arrived = arrived[arrived > launched[0]]
    if len(arrived) > len(launched) or len(arrived) < due:
        raise StepError(f"{len(launched)} ck edges but {len(arrived)} output edges in that "
                        f"direction, so they cannot be paired")
    return list(zip(launched, arrived)), [], []


def pair_by_window(launched, arrived, due, spread, period, track=False):
    """Each launch takes the next arrival in its window, which spans the delay estimates
    of the codes it may see (spread gives the least and the greatest at a launch time),
    widened to a period. A launch left without an arrival lost its edge, and an arrival
    left over is an extra edge. With track, the estimates are scaled by the ratio of the
    last unambiguous pair, so that a run slower or faster than its estimates still pairs."""
    pairs, lost, extra = [], [], []
    next_arrival = 0
    ratio = 1.0
    for index, launch in enumerate(launched):
        low, high = spread(launch)
        margin = max(0.0, period - ratio * (high - low)) / 2
        first, last = launch + ratio * low - margin, launch + ratio * high + margin
        while next_arrival < len(arrived) and arrived[next_arrival] < first:
            extra.append(arrived[next_arrival])
            next_arrival += 1
        if next_arrival < len(arrived) and arrived[next_arrival] <= last:
            pairs.append((launch, arrived[next_arrival]))
            if track and low == high:
                ratio = (arrived[next_arrival] - launch) / low
            next_arrival += 1
        elif index < due:
            lost.append(launch)
    return pairs, lost, extra


def edges(wave, schedule, vdd, period, start, flight, estimate=None, track=False,
          keep_runts=False):
    """Every ckd and ckdb edge launched after start, with the codes of its flight window;
    the count of runts after start; and the launches after start whose edge was lost, or
    arrivals after start that no launch explains, as (signal, direction, time).

    Edges pair by count from a quiet start, or with estimate (delay at a code) by window,
    which survives a lost edge. Launches later than flight before the end may still be in
    the line. Runts and unexplained arrivals count from the arrival of the first edge launched
    after start, as the line settles from its start-up state until then. With keep_runts the
    outputs' runt pulses stay in as edges, as a jump over many codes squeezes a pulse in
    flight but keeps both its edges, and none is counted.
    """
    for name in ("time", "v(ck)", "v(ckd)", "v(ckdb)"):
        if name not in wave:
            raise StepError(f"the waveform lacks {name}")
    t = wave["time"]
    if t[-1] <= start + flight + 2 * period:
        raise StepError(f"the waveform ends at {t[-1]:.4e} s, before any step")
    changes = pin_changes(wave, schedule)
    launches, launch_directions, _ = runts(t, wave["v(ck)"], vdd, period, start)

    def spread(launch):
        now = schedule[held(schedule, changes, launch - LEAD, launch)[-1]][1]
        found = held(schedule, changes, launch - LEAD, launch + estimate(now))
        values = [estimate(schedule[k][1]) for k in found]
        return min(values), max(values)

    records = []
    unpaired = []
    runt_count = 0
    for signal, sense in OUTPUTS.items():
        output = wave[f"v({signal})"]
        if keep_runts:
            out_times, out_directions = crossings(t, output, 0.5 * vdd)
        else:
            out_times, out_directions, _ = runts(t, output, vdd, period, start)
        found_pairs, lost, extra = [], [], []
        for direction in (+1, -1):
            launched = launches[launch_directions == direction]
            arrived = out_times[out_directions == sense * direction]
            due = np.count_nonzero(launched < t[-1] - flight)
            if estimate is None:
                pairs, missing, left = pair_by_count(launched, arrived, due)
            else:
                pairs, missing, left = pair_by_window(launched, arrived, due, spread, period,
                                                      track)
            found_pairs += [(direction, launch, arrival) for launch, arrival in pairs
                            if launch > start]
            lost += [(direction, time) for time in missing if time > start]
            extra += [(direction, time) for time in left]

        # the line settles from its start-up state until the first edge launched after start
        # arrives, so runts and extra edges count from there
        settled = min((arrival for _, _, arrival in found_pairs), default=start)
        if not keep_runts:
            runt_count += runts(t, output, vdd, period, max(start, settled))[2]
        unpaired += [(signal, direction, time) for direction, time in lost]
        unpaired += [(signal, direction, time) for direction, time in extra
                     if time > max(start, settled)]
        for direction, launch, arrival in found_pairs:
            found = held(schedule, changes, launch - LEAD, arrival)
            codes = tuple(sorted({schedule[k][1] for k in found}))
            # the changes inside the window, or the one that set a certain edge's code
            steps = found[1:] if len(found) > 1 else [k for k in found if k > 0]
            moves = tuple((schedule[k - 1][1], schedule[k][1]) for k in steps)
            records.append(Edge(signal, direction, launch, arrival - launch, codes, moves))
    return records, runt_count, unpaired


def table(records):
    """Delay per (code, signal, launch direction) from the last certain record of each, the
    one launched longest after its code was set."""
    delays = {}
    for record in sorted(records, key=lambda record: record.launch):
        if record.certain:
            delays[(record.codes[0], record.signal, record.direction)] = record.delay
    return delays


def misplaced(records, delays):
    """(record, excess) for every record further than one step from the delay of each
    code it may have seen. A step is the move of its own edge's delay at a pin change."""
    found = []
    for record in records:

        def delay_of(code):
            key = (code, record.signal, record.direction)
            if key not in delays:
                raise StepError(f"no delay for code {code} at {record.signal} "
                                f"(launch {record.direction:+d})")
            return delays[key]

        tolerance = max([STEP_FLOOR] + [abs(delay_of(new) - delay_of(old))
                                        for old, new in record.changes])
        distance = min(abs(record.delay - delay_of(code)) for code in record.codes)
        if distance > tolerance:
            found.append((record, distance - tolerance))
    return found


def delay_list(delays, signal="ckd", direction=+1):
    """Delay in s of every code, in code order, for one output and launch direction."""
    missing = [code for code in range(CODES) if (code, signal, direction) not in delays]
    if missing:
        shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
        raise StepError(f"{len(missing)} codes have no delay at {signal}: {shown}")
    return [delays[(code, signal, direction)] for code in range(CODES)]
