"""Delays of the delay line with the clock held between code steps.

Each code gets one or more low pulses of ck, and its delay is the rising ck edge at the end of
the last to the rising ckd edge it launches. No edge may be in the line while a pin moves.
"""

from dataclasses import dataclass

import numpy as np

from golane import delay_steps

# an edge counts as in the line from LEAD before its launch at ck until this long after its
# mid crossing at the output, where the output stage has nearly finished its swing
CLEAR = 20e-12

# the first stages see an edge from LEAD before its launch, and a pin is placed to cross
# halfway this much earlier still, so that it has finished moving and its unit has shared
# its charge
SETTLE = 15e-12

# a pin crosses halfway this long after the last edge's CLEAR window has closed
MARGIN = 5e-12

KEYS = [(signal, direction) for signal in delay_steps.OUTPUTS for direction in (+1, -1)]


class StaticError(ValueError):
    pass


@dataclass(frozen=True)
class Lags:
    pin: float  # pin source start to the pins' halfway crossing
    fall: float  # source start to ck's falling mid crossing at the line's input
    rise: float


@dataclass(frozen=True)
class Plan:
    schedule: list  # (source start, code) of each pin change, the first at 0
    levels: list  # (source start, ck level 0 or 1), ck high at rest
    pulses: list  # (code, falling source start, rising source start) of each code's last pulse
    t_end: float


def plan(codes, first, width, lags, reach, pulses=1):
    """Low pulses of ck, width long and width apart, at each code, the first code held from
    the start with its pulses from first. reach(code) bounds the last output crossing after
    the last pulse's rising ck crossing, and the pins move to the next code once that
    crossing has cleared. Plan.pulses gives each code's last pulse."""
    schedule, levels, last = [(0.0, codes[0])], [(0.0, 1)], []
    fall = first
    clear = 0.0
    for index, code in enumerate(codes):
        if index:
            change = clear - lags.pin
            schedule.append((change, code))
            fall = change + lags.pin + delay_steps.LEAD + SETTLE - lags.fall
        for _ in range(pulses):
            rise = fall + width
            levels += [(fall, 0), (rise, 1)]
            last_fall, fall = fall, rise + width
        last.append((code, last_fall, rise))
        clear = rise + lags.rise + reach(code) + CLEAR + MARGIN
    return Plan(schedule, levels, last, clear)


def sweep(wave, schedule, vdd, period, start, pulses=1):
    """Delay in s by (code, signal, launch direction) of the ckd and ckdb edges of each code's
    last pulse. The run must be quiet at start, after its start-up. Each code must have its
    pulses at ck, falling edge first, from LEAD after its pins' halfway crossing, and its
    outputs must have settled CLEAR before the next one. The last pulse's edges are the last
    crossings at each output, so that an earlier pulse squeezed in the line does not shift
    them, and that pulse must stay wider than a runt at both outputs."""
    for name in ("time", "v(ck)", *(f"v({signal})" for signal in delay_steps.OUTPUTS)):
        if name not in wave:
            raise StaticError(f"the waveform lacks {name}")
    keep = wave["time"] >= start
    wave = {name: values[keep] for name, values in wave.items()}
    try:
        changes = [first for first, _ in delay_steps.pin_changes(wave, schedule)]
    except delay_steps.StepError as error:
        raise StaticError(str(error)) from None
    t = wave["time"]
    ck_times, ck_directions = delay_steps.crossings(t, wave["v(ck)"], 0.5 * vdd)
    outputs = {signal: delay_steps.crossings(t, wave[f"v({signal})"], 0.5 * vdd)
               for signal in delay_steps.OUTPUTS}
    ends = [start] + changes + [t[-1]]
    delays = {}
    for index, (_, code) in enumerate(schedule):
        low, high = ends[index], ends[index + 1]
        inside = (ck_times >= low) & (ck_times < high)
        launches, directions = ck_times[inside], ck_directions[inside]
        if list(directions) != [-1, +1] * pulses:
            raise StaticError(f"code {code} has ck edges {list(directions)}, not {pulses} "
                              f"low pulses")
        if index and launches[0] - low < delay_steps.LEAD:
            raise StaticError(f"ck moved {1e12 * (launches[0] - low):.1f} ps after the pins "
                              f"at code {code}")
        launch = {+1: launches[-1], -1: launches[-2]}
        for signal, sense in delay_steps.OUTPUTS.items():
            times, senses = outputs[signal]
            found = (times >= low) & (times < high)
            times, senses = times[found], senses[found]
            if len(times) and times[0] < launches[0]:
                raise StaticError(f"{signal} moved at {times[0]:.4e} s, before the pulses "
                                  f"of code {code}")
            if index < len(schedule) - 1 and len(times) and high - times[-1] < CLEAR:
                raise StaticError(f"the {signal} edge at {times[-1]:.4e} s was in the line "
                                  f"while the pins moved to the code after {code}")
            last = {}
            for direction in (+1, -1):
                arrivals = times[senses == sense * direction]
                if len(arrivals) == 0:
                    raise StaticError(f"no {signal} edge at code {code}")
                last[direction] = arrivals[-1]
                delays[(code, signal, direction)] = arrivals[-1] - launch[direction]
            if last[+1] - last[-1] < delay_steps.RUNT_WIDTH * (launch[+1] - launch[-1]):
                raise StaticError(f"the last pulse of code {code} came out at {signal} "
                                  f"{1e12 * (last[+1] - last[-1]):.1f} ps wide")
    return delays


def timing(wave, pulses, schedule, delays, vdd):
    """Lags of the pins and of ck behind their sources, and the reach of each pulse's code:
    its last output crossing after its rising ck crossing."""
    if "v(ck)" not in wave:
        raise StaticError("the waveform lacks v(ck)")
    try:
        changes = delay_steps.pin_changes(wave, schedule)
    except delay_steps.StepError as error:
        raise StaticError(str(error)) from None
    pin = [first - time for (time, _), (first, _) in zip(schedule[1:], changes)]
    times, directions = delay_steps.crossings(wave["time"], wave["v(ck)"], 0.5 * vdd)
    falls, rises, reach = [], [], {}
    for code, fall_source, rise_source in pulses:
        fall = times[(directions < 0) & (times > fall_source)]
        rise = times[(directions > 0) & (times > rise_source)]
        if len(fall) == 0 or len(rise) == 0:
            raise StaticError(f"no ck edge after the pulse of code {code}")
        falls.append(fall[0] - fall_source)
        rises.append(rise[0] - rise_source)
        missing = [key for key in KEYS if (code,) + key not in delays]
        if missing:
            raise StaticError(f"no {missing[0][0]} edge at code {code}")
        launch = {+1: rise[0], -1: fall[0]}
        reach[code] = max(launch[direction] + delays[(code, signal, direction)]
                          for signal, direction in KEYS) - rise[0]
    return Lags(float(np.mean(pin)) if pin else 0.0, float(np.mean(falls)),
                float(np.mean(rises))), reach


def merge(parts):
    """Delays of the whole sweep from those of each range; a code in two ranges fails."""
    merged = {}
    for delays in parts:
        for key, delay in delays.items():
            if key in merged:
                raise StaticError(f"code {key[0]} is measured by two ranges")
            merged[key] = delay
    return merged


def lead_in(codes, count):
    """codes after up to count codes that come before the first."""
    codes = list(codes)
    return list(range(max(0, codes[0] - count), codes[0])) + codes


def only(delays, codes):
    """Delays of codes alone; every one of codes must have some."""
    kept = {key: delay for key, delay in delays.items() if key[0] in codes}
    missing = sorted(set(codes) - {code for code, _, _ in kept})
    if missing:
        raise StaticError(f"no delays at code {missing[0]}")
    return kept


def cut(codes, count, length):
    """codes in count contiguous ranges whose longest length(range) is as short as it can be;
    length is the simulated time of a range, start-up included, and grows with the range."""
    codes = list(codes)
    if not 0 < count <= len(codes):
        raise StaticError(f"{len(codes)} codes do not make {count} ranges")
    spans = {(low, high): length(codes[low:high])
             for low in range(len(codes)) for high in range(low + 1, len(codes) + 1)}

    # longest range of the best cut of the first high codes into parts ranges, and its last start
    best = {(1, high): (spans[(0, high)], 0) for high in range(1, len(codes) + 1)}
    for parts in range(2, count + 1):
        for high in range(parts, len(codes) + 1):
            best[(parts, high)] = min((max(best[(parts - 1, low)][0], spans[(low, high)]), low)
                                      for low in range(parts - 1, high))
    starts, high = [], len(codes)
    for parts in range(count, 0, -1):
        low = best[(parts, high)][1]
        starts.insert(0, low)
        high = low
    return [codes[low:high] for low, high in zip(starts, starts[1:] + [len(codes)])]
