"""Sampler offset under mismatch: the trim search of the offset calibration, the input searches
of the sampler bench, and the figures over the seeds."""

import numpy as np

from golane import spice
from golane.codes import MIDDLE_TRIM

TRIM_BITS = 5
TRIM_TOP = 2 ** TRIM_BITS - 1


class OffsetError(ValueError):
    pass


# mismatch

def subcircuit(netlist, name):
    """Lines of subcircuit name in a netlist, from .subckt to .ends, with continuation lines
    joined and comments left out."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+"):
            if not joined:
                raise OffsetError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    found, inside = [], False
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if found:
                raise OffsetError(f"subcircuit {name} appears twice")
            inside = True
        if inside:
            found.append(" ".join(words))
            if keyword == ".ends":
                inside = False
    if not found:
        raise OffsetError(f"no subcircuit {name} in the netlist")
    if inside:
        raise OffsetError(f"subcircuit {name} has no .ends")
    return found


def devices(lines):
    """Names of the kit devices (N lines) of a subcircuit, in netlist order."""
    return [line.split()[0] for line in lines[1:-1] if line[0] in "Nn"]


def draw(seed, count, sigma):
    """Threshold shifts of count devices from a generator seeded with seed."""
    if count < 1 or not sigma > 0:
        raise OffsetError(f"{count} devices at sigma {sigma} V")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def with_mismatch(lines, name, shifts):
    """The subcircuit renamed to name, each kit device with its own delvtrand in volts."""
    names = devices(lines)
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (len(names),):
        raise OffsetError(f"{shifts.size} shifts for {len(names)} devices")
    if not np.all(np.isfinite(shifts)):
        raise OffsetError("a threshold shift is not finite")
    header = lines[0].split()
    text = [" ".join([header[0], name] + header[2:])]
    shift = iter(shifts)
    for line in lines[1:-1]:
        if line[0] in "Nn":
            if "delvtrand" in line.lower():
                raise OffsetError(f"{line.split()[0]} already has a delvtrand")
            line = f"{line} delvtrand={next(shift):.6e}"
        text.append(line)
    text.append(f".ends {name}")
    return "\n".join(text)


# searches

def majority(decisions):
    """True when most of an odd count of decisions are 1."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size % 2 == 0:
        raise OffsetError(f"a majority needs an odd count of decisions, not {decisions.size}")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("a decision is not 0 or 1")
    return 2 * int(decisions.sum()) > decisions.size


def trim_search(steps):
    """The offset calibration's successive approximation from the top bit. steps holds the
    decisions of each step with cal set, one step a bit from the top. A majority of ones keeps
    the bit, because the threshold still lies below zero. Returns the code of every step and
    the final code."""
    if len(steps) != TRIM_BITS:
        raise OffsetError(f"{len(steps)} steps, not {TRIM_BITS}")
    code, codes = MIDDLE_TRIM, []
    for bit in range(TRIM_BITS - 1, -1, -1):
        codes.append(code)
        if not majority(steps[TRIM_BITS - 1 - bit]):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return codes, code


def out_of_range(code, high):
    """The calibration's flag: the threshold still lies below zero at the top code, or above
    it at code 0; high is the decision at zero input at the final code."""
    if not 0 <= code <= TRIM_TOP or high not in (0, 1):
        raise OffsetError(f"code {code!r} or decision {high!r} out of range")
    return (code == TRIM_TOP and high == 1) or (code == 0 and high == 0)


def bisection(decisions, low, high):
    """Levels that a bisection between low and high tries for the given decisions, and the
    level it would try next. A 1 means the level lies above the threshold."""
    if not low < high:
        raise OffsetError(f"a bisection from {low} to {high}")
    levels = []
    for decision in decisions:
        if decision not in (0, 1):
            raise OffsetError(f"decision {decision!r} is not 0 or 1")
        levels.append(0.5 * (low + high))
        if decision:
            high = levels[-1]
        else:
            low = levels[-1]
    return levels, 0.5 * (low + high), (low, high)


def threshold(levels, decisions, resolution):
    """Where the decisions turn: the middle of the highest level decided 0 and the lowest
    decided 1, and the signed distance from the first to the second. A sampler's decision
    near its threshold can follow its previous one, so the two may overlap, but by no more
    than resolution, and they may lie no further apart than resolution."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise OffsetError("levels and decisions of unequal length")
    if not np.all(np.isfinite(levels)) or not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("a level is not finite or a decision is not 0 or 1")
    if not (np.any(decisions == 0) and np.any(decisions == 1)):
        raise OffsetError(f"every decision is {int(decisions[0]) if decisions.size else 'missing'}"
                          ", so the threshold lies outside the levels tried")
    below = levels[decisions == 0].max()
    above = levels[decisions == 1].min()
    if abs(above - below) > resolution:
        raise OffsetError(f"the highest 0 at {1e3 * below:.3f} mV and the lowest 1 at "
                          f"{1e3 * above:.3f} mV lie more than {1e3 * resolution:.3f} mV apart")
    return 0.5 * (below + above), above - below


# waveforms

def decisions(t, clock, q, vdd, count, read):
    """Rising crossings of the sampler's clock and its decision on each, read from q a time
    read after the crossing; there must be exactly count crossings, and q must sit at a logic
    level."""
    t = np.asarray(t, dtype=float)
    clock = np.asarray(clock, dtype=float)
    q = np.asarray(q, dtype=float)
    if t.ndim != 1 or clock.shape != t.shape or q.shape != t.shape or t.size < 2:
        raise OffsetError("time, clock and q of unequal length")
    above = clock > 0.5 * vdd
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (0.5 * vdd - clock[index]) / (clock[index + 1] - clock[index])
    edges = t[index] + fraction * (t[index + 1] - t[index])
    if edges.size != count:
        raise OffsetError(f"{edges.size} rising clock edges, not {count}")
    if edges[-1] + read > t[-1]:
        raise OffsetError("the run stops before the last decision is read")
    values = np.interp(edges + read, t, q)
    undecided = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if np.any(undecided):
        raise OffsetError(f"q sits between logic levels at decision {int(np.argmax(undecided))}")
    return edges, (values > 0.5 * vdd).astype(int)


def levels_at(t, signal, times):
    try:
        return spice.sample(t, signal, times)
    except ValueError as error:
        raise OffsetError(str(error)) from None


def trim_codes(t, pins, times, vdd):
    """Trim code on pins (bit 0 first) at each time; every pin must sit at a logic level."""
    if len(pins) != TRIM_BITS:
        raise OffsetError(f"{len(pins)} trim pins, not {TRIM_BITS}")
    codes = np.zeros(len(times), dtype=int)
    for bit, pin in enumerate(pins):
        values = levels_at(t, pin, times)
        if np.any((values > 0.25 * vdd) & (values < 0.75 * vdd)):
            raise OffsetError(f"trim pin {bit} sits between logic levels")
        codes += (values > 0.5 * vdd).astype(int) << bit
    return codes


# figures over the seeds

def figures(residuals, untrimmed, codes, outside):
    """Worst |residual| and the count of seeds that gave one, the largest |untrimmed offset|
    and its standard deviation, the count outside the trim range and the span of trim codes.
    Offsets are in volts, figures in mV; a seed without a residual is None. Every seed must
    have an untrimmed offset, or its largest could not be told."""
    found = np.array([value for value in residuals if value is not None], dtype=float)
    if found.size == 0:
        raise OffsetError("no seed gave a residual offset")
    if len(untrimmed) < 2 or any(value is None for value in untrimmed):
        raise OffsetError("a seed has no untrimmed offset, or there are fewer than two")
    spread = np.array(untrimmed, dtype=float)
    codes = np.asarray(codes)
    if codes.size == 0 or np.any((codes < 0) | (codes > TRIM_TOP)):
        raise OffsetError(f"trim codes {codes.tolist()} outside 0 to {TRIM_TOP}")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(spread))):
        raise OffsetError("an offset is not finite")
    return {"residual_mv": 1e3 * float(np.max(np.abs(found))),
            "seeds": int(found.size),
            "untrimmed_max_mv": 1e3 * float(np.max(np.abs(spread))),
            "untrimmed_sigma_mv": 1e3 * float(np.std(spread, ddof=1)),
            "out_of_range": int(sum(bool(flag) for flag in outside)),
            "trim_min": int(codes.min()),
            "trim_max": int(codes.max())}
