"""The detector's lock point under threshold mismatch, and the spread file that the model
reads. Zeros are in ps and voltages in mV unless a name says otherwise."""

import math
import re
from pathlib import Path

import numpy as np

from golane import detector

# every device of these blocks gets its own threshold draw, in this order
BLOCKS = ("data_receiver", "receiver_copy", "phase_detector", "charge_pump", "sign_comparator")

# 15 mV sigma between the two devices of a matched pair, so 15/sqrt(2) mV a device, whatever
# its fins. A positive delvtrand lowers the threshold's magnitude by exactly its value on both
# nmos_rvt and pmos_rvt (a DC sweep of one 1-fin device at tt gave -30.0 mV of Vgs at 1, 5 and
# 10 uA for delvtrand=0.03)
PAIR_SIGMA_MV = 15.0
DEVICE_SIGMA_V = 1e-3 * PAIR_SIGMA_MV / math.sqrt(2)

# the script runs the first 20 unless told otherwise
SEEDS = tuple(range(1, 31))
CORNERS = ("tt", "ss", "ff")
KEYS = ("seeds", "failed", "zero_mean_ps", "zero_sigma_ps", "path_sigma_ps", "comp_sigma_mv",
        "gain_mean_mv_per_ps", "gain_sigma_pct")
WHOLE = ("seeds", "failed")

# A seed's detector works when its gain is at least half the nominal one and its rising and
# falling transitions lock less than one UI apart; the spread is taken over working seeds and
# the others are counted as failed
WORKING_GAIN = 0.5
WORKING_SPLIT_PS = 1e12 / 12e9
TITLE = "# written by scripts/detector_spread.py (make spread)"


class SpreadError(ValueError):
    pass


# netlists

def statements(lines):
    """Indices of the lines of each statement, a line and its + continuations."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+"):
            if not groups:
                raise SpreadError("a continuation line opens the netlist")
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def subcircuit_span(lines, name):
    """First and last line index of .subckt name ... .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise SpreadError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and words and words[0].lower() == ".ends" and index > start:
            if len(words) == 1 or words[1].lower() == name.lower():
                return start, index
    if start is None:
        raise SpreadError(f"no subcircuit {name} in the netlist")
    raise SpreadError(f"subcircuit {name} has no .ends")


def with_parameter(line, text):
    """The line with text added before any $ comment."""
    body, mark, comment = line.partition("$")
    return body.rstrip() + " " + text + (" " + mark + comment if mark else "")


def devices(lines, name):
    """Last line index of every device statement of a subcircuit (kit devices start with N)."""
    start, end = subcircuit_span(lines, name)
    found = []
    for group in statements(lines[start + 1:end]):
        first = lines[start + 1 + group[0]]
        if first[:1] in ("N", "n"):
            if "delvtrand" in " ".join(lines[start + 1 + k] for k in group).lower():
                raise SpreadError(f"{name}: {first.split()[0]} already has a delvtrand")
            found.append(start + 1 + group[-1])
    if not found:
        raise SpreadError(f"subcircuit {name} has no devices")
    return found


def device_count(text, blocks=BLOCKS):
    lines = text.splitlines()
    return sum(len(devices(lines, block)) for block in blocks)


def draws(seed, count, sigma=DEVICE_SIGMA_V):
    """Threshold shifts in V of count devices for one seed."""
    if not isinstance(seed, int) or seed < 0:
        raise SpreadError(f"seed {seed!r} is not a whole number of at least 0")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def mismatched(text, shifts, blocks=BLOCKS):
    """The netlist with one delvtrand (V) on every device of blocks, in netlist order."""
    lines = text.splitlines()
    targets = [index for block in blocks for index in devices(lines, block)]
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (len(targets),) or not np.all(np.isfinite(shifts)):
        raise SpreadError(f"{shifts.size} finite threshold shifts for {len(targets)} devices")
    for index, shift in zip(targets, shifts):
        lines[index] = with_parameter(lines[index], f"delvtrand={shift:.6e}")
    return "\n".join(lines) + "\n"


def renamed(text, name, suffix):
    """Subcircuit name of the netlist alone, named name + suffix."""
    lines = text.splitlines()
    start, end = subcircuit_span(lines, name)
    block = lines[start:end + 1]
    block[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}{suffix}", block[0],
                      flags=re.IGNORECASE)
    block[-1] = f".ends {name}{suffix}"
    return "\n".join(block)


# sign comparator

def comparator_offset(levels_mv, signs, polarity):
    """Input offset (vup - vdn at which the sign turns) and half its uncertainty, from the
    signs at differential inputs levels_mv. Polarity +1 means the sign reads 1 above it."""
    if polarity not in (1, -1):
        raise SpreadError(f"polarity {polarity!r} is not +1 or -1")
    try:
        return detector.flip(levels_mv, signs, early=0 if polarity > 0 else 1)
    except detector.DetectorError as error:
        raise SpreadError(f"comparator: {error}") from None


def fine_levels(centre_mv, half_mv, step_mv):
    """Levels from centre - half to centre + half in steps, in an order that alternates far
    and near so that neighbouring decisions are never at neighbouring levels."""
    count = int(round(2 * half_mv / step_mv)) + 1
    if count < 3 or not step_mv > 0:
        raise SpreadError("a fine search needs a positive step and at least three levels")
    levels = centre_mv - half_mv + step_mv * np.arange(count)
    order = np.ravel(np.column_stack([np.arange(count // 2), count // 2 + np.arange(count // 2)]))
    if count % 2:
        order = np.insert(order, 0, count - 1)
    return levels[order]


# the zero

def fit_split(nets, sums, rising, falling):
    """Gain and the zeros of rising and falling transitions from the words' nets, each the
    gain times the sum of its accepted transitions' lateness less the zero of each one's
    direction. sums holds each word's lateness sum, rising and falling its counts. Returns the
    gain, both zeros and the largest residual, in the units of the inputs."""
    nets, sums, rising, falling = (np.asarray(values, dtype=float)
                                   for values in (nets, sums, rising, falling))
    if nets.ndim != 1 or any(values.shape != nets.shape for values in (sums, rising, falling)):
        raise SpreadError("one net, lateness sum and pair of counts a word")
    if not (np.all(np.isfinite(nets)) and np.all(np.isfinite(sums))):
        raise SpreadError("a net or lateness is not finite")
    if np.any(rising < 0) or np.any(falling < 0) or np.any(rising % 1) or np.any(falling % 1):
        raise SpreadError("a count is not a whole number of at least 0")
    used = rising + falling > 0
    design = np.column_stack([sums, -rising, -falling])[used]
    solution, _, rank, _ = np.linalg.lstsq(design, nets[used], rcond=None)
    if rank < 3:
        raise SpreadError("the words need both directions and two lateness values of one")
    gain = float(solution[0])
    if not gain > 0:
        raise SpreadError("the net charge does not rise with the clock's lateness")
    residual = float(np.max(np.abs(nets[used] - design @ solution)))
    return gain, float(solution[1]) / gain, float(solution[2]) / gain, residual


def total_zero(zero_ps, offset_mv, gain_mv_per_ps):
    """Lock point with the comparator's offset: with one accepted transition a word the sign
    turns where gain * (lateness - zero) equals the offset. Because rising and falling
    transitions alternate in any data, zero is the mean of the two directions' zeros."""
    if not gain_mv_per_ps > 0:
        raise SpreadError(f"gain {gain_mv_per_ps} mV/ps is not positive")
    return zero_ps + offset_mv / gain_mv_per_ps


def working(gain_mv_per_ps, rise_fall_ps, nominal_gain_mv_per_ps):
    return (gain_mv_per_ps >= WORKING_GAIN * nominal_gain_mv_per_ps
            and abs(rise_fall_ps) < WORKING_SPLIT_PS)


def spread(zeros_ps, gains_mv_per_ps, path_zeros_ps, comp_offsets_mv, failed=0):
    """Figures of one corner over its working seeds (sample sigma); failed counts the seeds
    that gave no zero or whose detector does not work."""
    zeros = np.asarray(zeros_ps, dtype=float)
    gains = np.asarray(gains_mv_per_ps, dtype=float)
    paths = np.asarray(path_zeros_ps, dtype=float)
    offsets = np.asarray(comp_offsets_mv, dtype=float)
    if (zeros.ndim != 1 or zeros.size < 2
            or any(each.shape != zeros.shape for each in (gains, paths, offsets))):
        raise SpreadError("one zero, gain, path zero and offset a seed, at least two seeds")
    if not all(np.all(np.isfinite(each)) for each in (zeros, gains, paths, offsets)):
        raise SpreadError("a zero, gain or offset is not finite")
    if not np.all(gains > 0):
        raise SpreadError("a gain is not positive")
    if not (isinstance(failed, (int, np.integer)) and failed >= 0):
        raise SpreadError(f"failed seeds {failed!r} is not a count")
    mean_gain = float(gains.mean())
    return {"seeds": int(zeros.size), "failed": int(failed),
            "zero_mean_ps": float(zeros.mean()), "zero_sigma_ps": float(zeros.std(ddof=1)),
            "path_sigma_ps": float(paths.std(ddof=1)),
            "comp_sigma_mv": float(offsets.std(ddof=1)), "gain_mean_mv_per_ps": mean_gain,
            "gain_sigma_pct": float(100 * gains.std(ddof=1) / mean_gain)}


# spread file

def line(corner, figures):
    if set(figures) != set(KEYS):
        raise SpreadError(f"{corner}: figures {sorted(figures)} are not {list(KEYS)}")
    words = [corner]
    words += [f"{key} {figures[key]:d}" if key in WHOLE else f"{key} {figures[key]:.4f}"
              for key in KEYS]
    return " ".join(words)


def write_spread(path, rows):
    """rows: figures by corner."""
    Path(path).write_text(TITLE + "\n" + "".join(line(corner, figures) + "\n"
                                                for corner, figures in rows.items()))


def parse_line(text, number):
    words = text.split()
    if len(words) != 1 + 2 * len(KEYS):
        raise SpreadError(f"line {number}: {len(words)} words, not {1 + 2 * len(KEYS)}")
    figures = {}
    for key, value in zip(words[1::2], words[2::2]):
        if key not in KEYS:
            raise SpreadError(f"line {number}: unknown key {key}")
        if key in figures:
            raise SpreadError(f"line {number}: {key} given twice")
        try:
            figures[key] = int(value) if key in WHOLE else float(value)
        except ValueError:
            raise SpreadError(f"line {number}: {key} is not a number: {value}") from None
        if not math.isfinite(figures[key]):
            raise SpreadError(f"line {number}: {key} is not finite")
    sigmas = ("zero_sigma_ps", "path_sigma_ps", "comp_sigma_mv", "gain_sigma_pct")
    if figures["seeds"] < 2 or figures["failed"] < 0 or any(figures[key] < 0 for key in sigmas):
        raise SpreadError(f"line {number}: seeds below 2, a negative count or a negative sigma")
    if not figures["gain_mean_mv_per_ps"] > 0:
        raise SpreadError(f"line {number}: the gain is not positive")
    return words[0], figures


def read_spread(path, corner):
    """Figures of one corner from the spread file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpreadError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or lines[0] != TITLE:
        raise SpreadError(f"{path}: the first line is not the generator's title")
    found = {}
    for number, text in enumerate(lines[1:], 2):
        if not text.strip():
            continue
        name, figures = parse_line(text, number)
        if name in found:
            raise SpreadError(f"{path}: corner {name} appears twice")
        found[name] = figures
    if corner not in found:
        raise SpreadError(f"{path}: no corner {corner}")
    return found[corner]
