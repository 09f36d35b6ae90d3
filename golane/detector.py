"""Phase detector sweep: the samplers' pass range, the detector's zero crossing and gain, and
overlapping UP and DN pulses.

Phases are in UI, measured from the data source's bit grid to a clock's crossing of half the
supply, so a larger phase is a later clock.
"""

from dataclasses import dataclass

import numpy as np


class DetectorError(ValueError):
    pass


@dataclass
class Grid:
    """Bit n of the sent stream spans t0 + n * ui to t0 + (n + 1) * ui at the source."""
    t0: float
    ui: float

    def phase(self, times):
        return (np.asarray(times, dtype=float) - self.t0) / self.ui


@dataclass
class Decisions:
    phase: np.ndarray
    value: np.ndarray
    sent: np.ndarray


@dataclass
class PassRange:
    early: float
    late: float
    centre: float
    width: float
    count: int
    resolution: float


@dataclass
class Words:
    phase: np.ndarray
    net: np.ndarray
    pulses: np.ndarray


@dataclass
class Crossing:
    zero: float
    gain_pulse: float
    gain_word: float
    words: int
    offsets: np.ndarray
    values: np.ndarray
    transitions: float


def wrap(phase):
    """Phase folded into [-0.5, 0.5)."""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


def _check_wave(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise DetectorError("waveform too short")
    if np.any(np.diff(t) <= 0):
        raise DetectorError("time does not increase")
    result = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise DetectorError("waveforms of unequal length")
        if not np.all(np.isfinite(wave)):
            raise DetectorError("waveform holds a non-finite value")
        result.append(wave)
    return t, result


def edges(t, v, level, rising=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t, (v,) = _check_wave(t, v)
    if not rising:
        v, level = -v, -level
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _levels(t, v, times, vdd):
    values = np.interp(times, t, v)
    undecided = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if np.any(undecided):
        raise DetectorError(f"{int(undecided.sum())} sampler outputs sit between logic levels")
    return (values >= 0.5 * vdd).astype(int)


def decisions(t, ckd, ckdb, qe, qo, vdd, t_from, sent, grid):
    """Both samplers' decisions after t_from, each at the phase of its own clock's rising edge.

    Each output is read one UI after its clock edge, when the set-reset latch has settled and
    before the next decision.
    """
    t, (ckd, ckdb, qe, qo) = _check_wave(t, ckd, ckdb, qe, qo)
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise DetectorError("sent bits must be a non-empty sequence of 0 and 1")
    phases, values = [], []
    for clock, q in ((ckd, qe), (ckdb, qo)):
        rises = edges(t, clock, 0.5 * vdd)
        rises = rises[(rises >= t_from) & (rises + grid.ui <= t[-1])]
        if rises.size < 2:
            raise DetectorError("fewer than two sampler clock edges after the settle time")
        phases.append(grid.phase(rises))
        values.append(_levels(t, q, rises + grid.ui, vdd))
    order = np.argsort(np.concatenate(phases))
    return Decisions(np.concatenate(phases)[order], np.concatenate(values)[order], sent)


def _compare(run, shift, latency):
    index = np.floor(run.phase - shift).astype(int) - latency
    valid = (index >= 0) & (index < run.sent.size)
    correct = np.zeros(run.phase.size, dtype=bool)
    correct[valid] = run.value[valid] == run.sent[index[valid]]
    return correct, valid


def pass_range(runs, latencies=range(16), shifts=64):
    """Range of clock phase, modulo one UI, in which every decision of every run is correct.

    The bit a decision belongs to is not known beforehand: bit floor(phase - shift) - latency
    is tried for every latency and for shifts on a grid of 1/shifts UI, with one pair for all
    runs, and the pair that makes most decisions correct is kept. Its bit boundary then lies
    where the eye is closed. Each edge of the range lies halfway between the last failing and
    the first passing decision; resolution is the larger of those two gaps.
    """
    runs = list(runs)
    if not runs:
        raise DetectorError("no decisions")
    best = None
    for shift in np.arange(shifts) / shifts:
        for latency in latencies:
            score = 0
            for run in runs:
                correct, valid = _compare(run, shift, latency)
                score += int(correct.sum()) - int((~valid).sum())
            if best is None or score > best[0]:
                best = (score, shift, latency)
    _, shift, latency = best

    folded, correct = [], []
    for run in runs:
        good, valid = _compare(run, shift, latency)
        folded.append(((run.phase - shift) % 1.0)[valid])
        correct.append(good[valid])
    folded = np.concatenate(folded)
    correct = np.concatenate(correct)
    if folded.size < 8:
        raise DetectorError("too few decisions")
    order = np.lexsort((correct, folded))
    folded, correct = folded[order], correct[order]
    gaps = np.diff(np.concatenate([folded, [folded[0] + 1.0]]))
    if gaps.max() > 0.05:
        raise DetectorError(f"the sweep leaves {gaps.max():.3f} UI of phase without a decision")
    if correct.all():
        raise DetectorError("no decision failed, so the sweep did not reach the pass range's edges")
    if not correct.any():
        raise DetectorError("no decision passed")

    # longest circular run of correct decisions, starting after a failure
    first_fail = int(np.argmin(correct))
    rolled = np.roll(correct, -first_fail)
    phases = np.roll(folded, -first_fail)
    phases[phases < phases[0]] += 1.0
    best_start, best_length, start = 0, 0, None
    for k, good in enumerate(np.append(rolled, False)):
        if good and start is None:
            start = k
        elif not good and start is not None:
            if k - start > best_length:
                best_start, best_length = start, k - start
            start = None
    stop = best_start + best_length
    before = phases[best_start - 1]
    after = phases[stop] if stop < phases.size else phases[0] + 1.0
    early = 0.5 * (before + phases[best_start])
    late = 0.5 * (phases[stop - 1] + after)
    resolution = max(phases[best_start] - before, after - phases[stop - 1])
    centre = 0.5 * (early + late)
    return PassRange(early + shift, late + shift, centre + shift, late - early, int(folded.size),
                     float(resolution))


def phase_at(t, ckd, vdd, grid, times):
    """Phase of ckd's rising edges, unwrapped over the run, at the given times."""
    clock = edges(t, ckd, 0.5 * vdd)
    if clock.size < 4:
        raise DetectorError("fewer than four ckd edges")
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < clock[0] or times.max() > clock[-1]):
        raise DetectorError("a time lies outside the ckd edges")
    return np.interp(times, clock, np.unwrap(grid.phase(clock) % 1.0, period=1.0))


def words(t, ckd, dn, vup, vdn, clk, vdd, t_from, grid):
    """Net pump voltage, accepted transitions and clock phase of each word decided after t_from.

    A word runs from one rising edge of the comparator clock to the next, and its net is
    vup - vdn at the second edge. Every accepted transition opens exactly one DN pulse, while
    its UP pulse can be too short to cross half the supply, so transitions are counted on DN.
    The word's phase is that of ckd at its DN pulses' rising edges, averaged, taken from a
    phase unwrapped over the run.
    """
    t, (ckd, dn, vup, vdn, clk) = _check_wave(t, ckd, dn, vup, vdn, clk)
    level = 0.5 * vdd
    decided = edges(t, clk, level)
    decided = decided[decided >= t_from]
    if decided.size < 3:
        raise DetectorError("fewer than three decisions after the settle time")
    starts = edges(t, dn, level)
    phase, net, pulses = [], [], []
    for begin, end in zip(decided[:-1], decided[1:]):
        inside = starts[(starts > begin) & (starts < end)]
        pulses.append(inside.size)
        net.append(float(np.interp(end, t, vup - vdn)))
        if inside.size:
            phase.append(float(phase_at(t, ckd, vdd, grid, inside).mean()))
        else:
            phase.append(np.nan)
    return Words(np.array(phase), np.array(net), np.array(pulses))


def zero_crossing(found, ui, window=0.25, least=4):
    """Phase, modulo one UI, at which the net per transition turns from negative to positive.

    Words with accepted transitions are folded onto one UI and ordered by phase, so a walk of
    more than one UI adds words around every phase. The crossing is the negative-to-positive
    change of sign with the longest runs of negative words before it and positive words after
    it; a rise across most of the range is the wrap, where UP jumps from a whole UI to none,
    and is not taken. Every word within window UI of it is fitted with a straight line, and
    the fit is repeated once around the zero of the first. Fewer than least words in the
    window is an error, because two or three scattered words give no usable slope.
    gain_pulse and gain_word are in volts a second of phase; gain_word scales the gain a
    transition by the mean count of accepted transitions a word.
    """
    phase = np.asarray(found.phase, dtype=float)
    net = np.asarray(found.net, dtype=float)
    pulses = np.asarray(found.pulses)
    if not (phase.shape == net.shape == pulses.shape) or phase.ndim != 1:
        raise DetectorError("word arrays of unequal length")
    if np.any(pulses < 0) or not np.all(np.isfinite(net)):
        raise DetectorError("word net or pulse count is not valid")
    used = pulses > 0
    if np.any(~np.isfinite(phase[used])):
        raise DetectorError("a word with transitions has no phase")
    if used.sum() < least:
        raise DetectorError(f"only {int(used.sum())} words with transitions")
    x = phase[used] % 1.0
    y = net[used] / pulses[used]
    order = np.argsort(x)
    x, y = x[order], y[order]
    count = x.size
    jump = 0.5 * (y.max() - y.min())

    def run(start, step, negative):
        length, k = 0, start
        while length < count and (y[k] < 0) == negative:
            length += 1
            k = (k + step) % count
        return length

    best = None
    for k in range(count):
        j = (k + 1) % count
        if y[k] < 0 <= y[j] and y[j] - y[k] <= jump:
            support = min(run(k, -1, True), run(j, 1, False))
            if best is None or support > best[0]:
                best = (support, k, j)
    if best is None:
        raise DetectorError("the net charge never turns from negative to positive")
    _, k, j = best
    zero = x[k] + ((x[j] - x[k]) % 1.0) * (-y[k]) / (y[j] - y[k])

    for _ in range(2):
        offsets = wrap(x - zero)
        chosen = np.abs(offsets) <= window
        if chosen.sum() < least:
            raise DetectorError(f"only {int(chosen.sum())} words within {window} UI of the zero")
        slope, intercept = np.polyfit(offsets[chosen], y[chosen], 1)
        if not slope > 0:
            raise DetectorError("the net charge falls with phase near its zero crossing")
        zero = (zero - intercept / slope) % 1.0
    offsets = wrap(x - zero)
    chosen = np.abs(offsets) <= window
    gain_pulse = slope / ui
    return Crossing(float(zero), float(gain_pulse), float(gain_pulse * pulses.mean()),
                    int(chosen.sum()), offsets[chosen], y[chosen], float(pulses.mean()))


def pooled_gain(crossings, ui):
    """Gain a word, in volts a second of phase, from one slope fitted to the words of every
    run around its own zero, each run keeping its own intercept."""
    crossings = list(crossings)
    if not crossings:
        raise DetectorError("no zero crossings to pool")
    covariance = variance = 0.0
    for found in crossings:
        x = np.asarray(found.offsets, dtype=float)
        y = np.asarray(found.values, dtype=float)
        if x.size < 2 or x.shape != y.shape:
            raise DetectorError("a crossing holds fewer than two words")
        covariance += float(np.sum((x - x.mean()) * (y - y.mean())))
        variance += float(np.sum((x - x.mean()) ** 2))
    if not variance > 0:
        raise DetectorError("the pooled words share one phase")
    transitions = np.mean([found.transitions for found in crossings])
    return covariance / variance / ui * transitions


def _intervals(t, v, level, t_from):
    rises = edges(t, v, level)
    falls = edges(t, v, level, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else t[-1]
        if end > t_from:
            result.append((rise, end))
    return result


def overlaps(t, up, dn, level, t_from):
    """Times at which an UP and a DN interval (above level) that end after t_from begin to
    overlap, one for each overlapping pair."""
    t, (up, dn) = _check_wave(t, up, dn)
    ups = _intervals(t, up, level, t_from)
    dns = _intervals(t, dn, level, t_from)
    if not ups or not dns:
        raise DetectorError("no UP or no DN pulse after the settle time")
    return np.array([max(a[0], b[0]) for a in ups for b in dns if max(a[0], b[0]) < min(a[1], b[1])])
