"""Phase detector bench: the eye centre at the sampler input, the detector's zero and gain from
words held at fixed clock phases, the samplers' aperture, and overlapping UP and DN pulses.

Phases are in UI on a bit grid: bit n spans t0 + n * ui to t0 + (n + 1) * ui, so a larger phase
is a later clock.
"""

from dataclasses import dataclass

import numpy as np


class DetectorError(ValueError):
    pass


def wrap(phase):
    """Phase folded into [-0.5, 0.5)."""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


def _check_wave(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise DetectorError("waveform too short")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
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


def crossings(t, v, level):
    """Times at which v crosses level either way, linearly interpolated, and a bound on the
    interpolation error of each: its distance from the crossing of the parabola through the two
    samples around it and the sample before them (after them, for a crossing in the first step).
    """
    t, (v,) = _check_wave(t, v)
    y = v - level
    index = np.nonzero(((y[:-1] < 0) & (y[1:] >= 0)) | ((y[:-1] >= 0) & (y[1:] < 0)))[0]
    x0, x1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    linear = x0 + (x1 - x0) * y0 / (y0 - y1)

    other = np.where(index > 0, index - 1, index + 2)
    x2, y2 = t[other], y[other]
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    curve = (slope12 - slope01) / (x2 - x0)

    # root of y0 + slope01 u + curve u (u - h) nearest the linear one, in its stable form
    h = x1 - x0
    b = slope01 - curve * h
    disc = b * b - 4.0 * curve * y0
    quadratic = linear.copy()
    usable = disc >= 0
    q = -0.5 * (b + np.copysign(np.sqrt(np.where(usable, disc, 0.0)), b))
    usable &= q != 0
    root = np.divide(y0, q, out=np.zeros_like(q), where=usable)
    quadratic[usable] = x0[usable] + root[usable]
    outside = (quadratic < x0) | (quadratic > x1)
    bound = np.where(outside, h, np.abs(quadratic - linear))
    return linear, bound


@dataclass
class Eye:
    centre: float
    width: float
    early: float
    late: float
    count: int


def open_eye(phases, least_width=0.2):
    """Widest span of phase, modulo one UI, that no crossing enters; early and late are the
    crossings that bound it, and centre its middle, each in [0, 1)."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise DetectorError("fewer than two crossings to fold")
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    k = int(np.argmax(gaps))
    width = float(gaps[k])
    if width < least_width:
        raise DetectorError(f"the eye is closed: its widest opening is {width:.3f} UI")
    early = float(phases[k])
    return Eye(float((early + 0.5 * width) % 1.0), width, early,
               float((early + width) % 1.0), int(phases.size))


@dataclass
class EyeCentre:
    centre: float
    width: float
    segments: np.ndarray
    spread: float
    interpolation: float
    uncertainty: float


def eye_centre(segments, least_width=0.2):
    """Eye centre over every crossing of several segments of one bit pattern, each given as
    (phases, bounds): crossing phases on its own bit grid and their interpolation bounds, in UI.

    spread is the standard error of the mean of the segments' own centres, interpolation half
    the sum of the bounds of the two crossings that close the eye, and uncertainty the two
    added in quadrature.
    """
    segments = [(np.asarray(phases, dtype=float), np.asarray(bounds, dtype=float))
                for phases, bounds in segments]
    if len(segments) < 2:
        raise DetectorError("the eye centre needs at least two segments")
    for phases, bounds in segments:
        if phases.shape != bounds.shape or phases.ndim != 1:
            raise DetectorError("crossing phases and bounds of unequal length")
        if not (np.all(np.isfinite(bounds)) and np.all(bounds >= 0)):
            raise DetectorError("an interpolation bound is not a finite, non-negative number")
    phases = np.concatenate([phases for phases, _ in segments])
    bounds = np.concatenate([bounds for _, bounds in segments])
    eye = open_eye(phases, least_width)

    folded = phases % 1.0
    closing = [int(np.argmin(np.abs(wrap(folded - edge)))) for edge in (eye.early, eye.late)]
    interpolation = 0.5 * float(bounds[closing].sum())

    centres = np.array([open_eye(phases, least_width).centre for phases, _ in segments])
    deviation = wrap(centres - eye.centre)
    spread = float(deviation.std(ddof=1) / np.sqrt(deviation.size))
    return EyeCentre(eye.centre, eye.width, centres, spread, interpolation,
                     float(np.hypot(spread, interpolation)))


def clock_phase(times, t0, ui):
    """Mean phase in [0, 1) of clock edges at times on the bit grid from t0, and its standard
    error."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise DetectorError("fewer than two clock edges")
    phases = (times - t0) / ui
    start = phases[0] % 1.0
    deviation = wrap(phases - start)
    mean = (start + deviation.mean()) % 1.0
    return float(mean), float(deviation.std(ddof=1) / np.sqrt(deviation.size))


@dataclass
class Words:
    decided: np.ndarray
    nets: np.ndarray
    pulses: np.ndarray


def words(t, dn, vup, vdn, clk, vdd, t_from):
    """Every word decided after t_from: the time of its decision (a rising edge of the
    comparator clock), its net vup - vdn there, and the DN pulses that opened since the
    decision before. Every accepted transition opens exactly one DN pulse, while its UP pulse
    can be too short to cross half the supply, so transitions are counted on DN."""
    t, (dn, vup, vdn, clk) = _check_wave(t, dn, vup, vdn, clk)
    decided = edges(t, clk, 0.5 * vdd)
    starts = edges(t, dn, 0.5 * vdd)
    begins = decided[:-1]
    ends = decided[1:]
    chosen = ends > t_from
    begins, ends = begins[chosen], ends[chosen]
    if ends.size == 0:
        raise DetectorError("no word decided after the settle time")
    pulses = np.array([np.count_nonzero((starts > begin) & (starts <= end))
                       for begin, end in zip(begins, ends)])
    return Words(ends, np.interp(ends, t, vup - vdn), pulses)


@dataclass
class Point:
    phase: float
    group: int
    nets: np.ndarray
    pulses: np.ndarray


@dataclass
class Zero:
    zeros: dict
    errors: dict
    pooled: float
    pooled_error: float
    slope: float
    gain_word: float
    gain_error: float
    transitions: dict


def _check_points(points):
    points = list(points)
    if len(points) < 2:
        raise DetectorError("the zero needs at least two points")
    count = None
    for point in points:
        nets = np.asarray(point.nets, dtype=float)
        pulses = np.asarray(point.pulses)
        if nets.ndim != 1 or nets.shape != pulses.shape:
            raise DetectorError("word nets and pulse counts of unequal length")
        if count is None:
            count = nets.size
        if nets.size != count or count < 2:
            raise DetectorError("every point needs the same number of words, at least two")
        if not (np.all(np.isfinite(nets)) and np.isfinite(point.phase)):
            raise DetectorError("a word net or a point's phase is not finite")
        if np.any(pulses < 0) or pulses.sum() == 0:
            raise DetectorError("a point has no accepted transition")
    for group in {point.group for point in points}:
        members = [np.asarray(point.pulses) for point in points if point.group == group]
        if any(not np.array_equal(members[0], other) for other in members[1:]):
            raise DetectorError(f"the points of word phase {group} accepted different transitions")
    return points, count


def _estimate(points, keep):
    groups = sorted({point.group for point in points})
    means, phases, transitions = {}, {}, {}
    covariance = variance = 0.0
    for group in groups:
        members = [point for point in points if point.group == group]
        phase = np.array([point.phase for point in members], dtype=float)
        mean = np.array([np.asarray(point.nets, dtype=float)[keep].sum()
                         / np.asarray(point.pulses)[keep].sum() for point in members])
        covariance += float(np.sum((phase - phase.mean()) * (mean - mean.mean())))
        variance += float(np.sum((phase - phase.mean()) ** 2))
        means[group], phases[group] = float(mean.mean()), float(phase.mean())
        transitions[group] = int(np.asarray(members[0].pulses)[keep].sum())
    if not variance > 0:
        raise DetectorError("no word phase has points at two clock phases")
    slope = covariance / variance
    if not slope > 0:
        raise DetectorError("the net charge does not rise with phase")
    zeros = {group: phases[group] - means[group] / slope for group in groups}
    total = sum(transitions.values())
    pooled = sum(transitions[group] * zeros[group] for group in groups) / total
    gain_word = slope * total / (len(groups) * int(np.count_nonzero(keep)))
    return zeros, pooled, slope, gain_word, transitions


def _jackknife(values):
    values = np.asarray(values, dtype=float)
    n = values.size
    return float(np.sqrt((n - 1) / n * np.sum((values - values.mean()) ** 2)))


def zero_fit(points):
    """Zero of the net charge a transition against clock phase, for points that hold the clock
    at fixed phases, each over the same words of one bit pattern.

    A point gives its net a transition (the nets of its words over their accepted
    transitions). One slope a transition is fitted to every word phase (group) at once, each
    group keeping its own intercept, so a group with a single point takes its zero from that
    slope. The pooled zero weighs each group's zero by its transitions, and gain_word is the
    slope times the mean transitions a word. Errors are jackknife standard errors over the
    words: the fit is repeated with word k left out of every point, for each k.
    Phases in UI, nets in volts, slope and gain in volts a UI.
    """
    points, count = _check_points(points)
    everything = np.ones(count, dtype=bool)
    zeros, pooled, slope, gain_word, transitions = _estimate(points, everything)

    repeats = []
    for k in range(count):
        keep = everything.copy()
        keep[k] = False
        if any(np.asarray(point.pulses)[keep].sum() == 0 for point in points):
            raise DetectorError("a point has transitions in one word only")
        repeats.append(_estimate(points, keep))
    errors = {group: _jackknife([repeat[0][group] for repeat in repeats]) for group in zeros}
    return Zero(zeros, errors, pooled, _jackknife([repeat[1] for repeat in repeats]), slope,
                gain_word, _jackknife([repeat[3] for repeat in repeats]), transitions)


def pulse_sources(pulses, changes, least=1.0, most=3.5, spread=0.4):
    """Bit index of the data transition behind each DN pulse, on the point's bit grid: pulses
    are DN rising edges in UI from the grid's origin, changes the indices of the bits that
    start with a transition. A pulse follows its transition by least to most UI; where two
    transitions fit, the one nearer the median delay of the others is taken, and every pulse
    must then lie within spread UI of that median."""
    pulses = np.asarray(pulses, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if pulses.ndim != 1 or pulses.size == 0 or not np.all(np.isfinite(pulses)):
        raise DetectorError("no DN pulses to trace")
    candidates = [changes[(pulse - changes >= least) & (pulse - changes <= most)]
                  for pulse in pulses]
    if any(found.size == 0 for found in candidates):
        raise DetectorError("a DN pulse follows no transition of the pattern")
    single = [pulse - found[0] for pulse, found in zip(pulses, candidates) if found.size == 1]
    if not single:
        raise DetectorError("no DN pulse follows a single transition")
    delay = float(np.median(single))
    sources = np.array([found[np.argmin(np.abs(pulse - found - delay))]
                        for pulse, found in zip(pulses, candidates)])
    if np.any(np.abs(pulses - sources - delay) > spread):
        raise DetectorError("DN pulses follow their transitions by unequal delays")
    return sources.astype(int)


def finite_population(error, sampled, population):
    """A standard error scaled for a sample of sampled members drawn without replacement from
    a population of population members: all of them leave no error."""
    if not (isinstance(sampled, (int, np.integer)) and isinstance(population, (int, np.integer))
            and 0 < sampled <= population and population > 1):
        raise DetectorError(f"{sampled} sampled of {population} is not a sample")
    if not (np.isfinite(error) and error >= 0):
        raise DetectorError("the standard error is not a finite, non-negative number")
    return float(error * np.sqrt((population - sampled) / (population - 1)))


def logic_levels(t, v, times, vdd):
    """Logic value of v at times; a value between a quarter and three quarters of the supply
    is an error."""
    t, (v,) = _check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise DetectorError("a decision lies outside the waveform")
    values = np.interp(times, t, v)
    undecided = (values > 0.25 * vdd) & (values < 0.75 * vdd)
    if np.any(undecided):
        raise DetectorError(f"{int(undecided.sum())} sampler outputs sit between logic levels")
    return (values >= 0.5 * vdd).astype(int)


def flip(offsets, values, early):
    """Where a sampler's decision turns, for test edges at offsets from its clock edge, with
    early the decision of an edge well before its sampling instant: the middle of the last
    early decision and the first other one, and half their distance. The decisions, ordered by
    offset, must turn exactly once."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values)
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise DetectorError("offsets and decisions of unequal length, or fewer than two")
    if not np.all(np.isfinite(offsets)) or not np.all((values == 0) | (values == 1)):
        raise DetectorError("an offset is not finite or a decision is not 0 or 1")
    order = np.argsort(offsets)
    offsets, late = offsets[order], values[order] != early
    turns = np.count_nonzero(np.diff(late.astype(int)))
    if late[0] or not late[-1] or turns != 1:
        raise DetectorError("the decisions do not turn exactly once over the offsets")
    k = int(np.argmax(late))
    return 0.5 * float(offsets[k - 1] + offsets[k]), 0.5 * float(offsets[k] - offsets[k - 1])


def worst(values):
    """The value of largest magnitude, the first of equals."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise DetectorError("no finite values to choose the worst from")
    return max(values, key=abs)


def _intervals(t, v, level, t_from, t_to):
    rises = edges(t, v, level)
    falls = edges(t, v, level, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else t[-1]
        if end > t_from and rise < t_to:
            result.append((rise, end))
    return result


def overlaps(t, up, dn, level, t_from, t_to=np.inf):
    """Times at which an UP and a DN interval (above level) that reach into t_from to t_to
    begin to overlap, one for each overlapping pair."""
    t, (up, dn) = _check_wave(t, up, dn)
    ups = _intervals(t, up, level, t_from, t_to)
    dns = _intervals(t, dn, level, t_from, t_to)
    if not ups or not dns:
        raise DetectorError("no UP or no DN pulse in the window")
    return np.array([max(a[0], b[0]) for a in ups for b in dns
                     if max(a[0], b[0]) < min(a[1], b[1])])
