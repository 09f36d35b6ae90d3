"""Statistical eye and bathtub of one lane from the block runs' parameter folder."""

import argparse
import itertools
import sys
from dataclasses import dataclass, fields

import numpy as np
from scipy import special

from golane import model_params, model_run

TARGET_BER = 1e-12

# numerical grids
# A level between two voltage points is split between them, which widens the distribution a
# little. At 0.25 mV against 1 mV of noise that moved the 1e-12 edges by under 0.05 ps from a
# 0.1 mV grid at tt and ss.
VOLTAGE_STEP_MV = 0.25
PHASE_STEP_PS = 0.5
JITTER_STEP_PS = 0.05
RIPPLE_POINTS = 16
GAUSSIAN_SPAN = 14.0
ENUMERATED_BITS = 14
LOG_FLOOR = -300.0

# Assumptions, each with the reason that goes with it on the printout. The corner's own figures
# (vref, ripple, aperture, detector offset and gain, clock path and code size) come from the
# parameter folder.
REASONS = {
    "sampler_noise_mv": "assumed: StrongARM input-referred noise, the figure the model draws",
    "residual_offset_mv": "assumed: sampler offset left after trim (architecture, Energy and "
                          "voltage budget), sign unknown, so the worse sign is kept",
    "data_jitter_ps": "assumed: device noise of the lane's own last 2:1 cell and driver, the "
                      "part the clock's identical copy does not share",
    "clock_jitter_ps": "assumed: device noise of each ckd edge (TX clock copy, clock receiver, "
                       "delay line), the figure the model draws",
    "tx_clock_kappa": "assumed: ring PLL jitter growth in ps per root ps (1e-8 root s), over "
                      "the clock path's delay, the only part that data and clock do not share",
    "rx_ripple_mv_pp": "assumed: the RX die's supply ripple, taken equal to the TX die's "
                       "measured ripple, above the tracking loop's bandwidth",
    "supply_exponent": "assumed: relative delay change of the clock path over relative "
                       "supply change, as the delay line grew 28 to 44 ps over 70 mV at ff "
                       "and 0 C (architecture, Tracking)",
    "aggressor_skew_ps": "assumed: neighbours launch from the same ck6 tree over matched "
                         "traces, so they switch in step with the victim",
    "lock_sigma_ps": "derived: the specification's 15 mV pair sigma of both receivers over "
                     "the block runs' edge slopes and of the comparator over the pump's gain",
    "lock_sigmas": "assumed: lanes budgeted at three sigma of the lock spread, as the "
                   "detector's offset budget is",
    "code_ps": "from the block runs: mean delay line step, the loop dithering between two "
               "adjacent codes",
    "accepted_transitions": "assumed: seven positions of one parity a word, each a transition "
                            "half the time with scrambled data",
}


class BudgetError(ValueError):
    pass


@dataclass
class Assumptions:
    sampler_noise_mv: float = 1.0
    residual_offset_mv: float = 8.0
    data_jitter_ps: float = 0.3
    clock_jitter_ps: float = 0.5
    tx_clock_kappa: float = 0.01
    rx_ripple_mv_pp: float = 0.0
    supply_exponent: float = 1.7
    aggressor_skew_ps: float = 0.0
    lock_sigma_ps: float = 0.0
    lock_sigmas: float = 3.0
    code_ps: float = 0.0
    accepted_transitions: float = 3.5


@dataclass
class Link:
    model: dict
    pulse_mv: np.ndarray
    xtalk_mv: np.ndarray
    assumed: Assumptions
    given: tuple = ()

    @property
    def ui_ps(self):
        return self.model["ui_ps"]

    @property
    def clock_path_ps(self):
        # the loop locks nearest the middle of the range
        return self.model["clock_ps_c47"]


def corner_assumptions(model, pulse_mv, lock_sigma_ps=None, code_ps=None):
    """The defaults, with the figures that follow from the corner's own block runs."""
    assumed = Assumptions(rx_ripple_mv_pp=model["ripple_mv_pp"])
    assumed.code_ps = (code_ps if code_ps is not None
                       else (model["clock_ps_c94"] - model["clock_ps_c0"]) / 94)
    if lock_sigma_ps is None:
        receivers = receivers_sigma_ps(model, pulse_mv)
        comparator = (model_run.PAIR_SIGMA_MV
                      / (model["det_gain_mv_per_ps"] * assumed.accepted_transitions))
        lock_sigma_ps = float(np.hypot(receivers, comparator))
    assumed.lock_sigma_ps = lock_sigma_ps
    return assumed


def recorded_lock_sigma_ps(model, corner):
    """Lock spread from the detector's recorded mismatch runs at the corner: its path's sigma,
    and its comparator's offset sigma over the pump's gain and a word's accepted transitions."""
    try:
        path_sigma, comp_sigma = model_run.detector_spread(corner)
    except model_run.ModelError as error:
        raise BudgetError(str(error)) from None
    per_word = model["det_gain_mv_per_ps"] * Assumptions().accepted_transitions
    if not per_word > 0:
        raise BudgetError("the detector's gain must be positive")
    return float(np.hypot(path_sigma, comp_sigma / per_word))


def receivers_sigma_ps(model, pulse_mv):
    slope = model_run.edge_slope(pulse_mv, model["pulse_dt_ps"], model["vref_mv"],
                                 model["baseline_mv"], model["ui_ps"])
    copy_slope = 0.5 * model["ckd_slope_mv_per_ps"]
    if slope <= 0 or copy_slope <= 0:
        raise BudgetError("edge slopes must be positive")
    return model_run.PAIR_SIGMA_MV * float(np.hypot(1 / slope, 1 / copy_slope))


def load(folder, lock_sigma_ps=None, code_ps=None):
    try:
        model, pulse_mv, xtalk_mv = model_params.read(folder)
        assumed = corner_assumptions(model, pulse_mv, lock_sigma_ps, code_ps)
    except (model_params.ParamsError, model_run.ModelError) as error:
        raise BudgetError(str(error)) from None
    if model["ui_ps"] <= 0 or model["pulse_dt_ps"] <= 0 or model["vdd_mv"] <= 0:
        raise BudgetError("ui_ps, pulse_dt_ps and vdd_mv must be positive")
    given = tuple(name for name, value in (("lock_sigma_ps", lock_sigma_ps),
                                           ("code_ps", code_ps)) if value is not None)
    return Link(model, pulse_mv, xtalk_mv, assumed, given)


# responses, interpolated as the model interpolates them

def pulse_at(link, delay_ps):
    model = link.model
    position = (np.asarray(delay_ps, dtype=float) - model["pulse_t0_ps"]) / model["pulse_dt_ps"]
    samples = np.arange(link.pulse_mv.size)
    inside = (position >= 0) & (position <= link.pulse_mv.size - 1)
    return np.where(inside, np.interp(position, samples, link.pulse_mv), 0.0)


def xtalk_at(link, delay_ps):
    model = link.model
    position = (np.asarray(delay_ps, dtype=float) - model["pulse_t0_ps"]) / model["pulse_dt_ps"]
    samples = np.arange(link.xtalk_mv.size)
    return np.where(position >= 0, np.interp(position, samples, link.xtalk_mv), 0.0)


def bits_reaching(link, first_ps, last_ps):
    """Bit offsets k (k > 0 older) whose pulse at tau + k UI is nonzero somewhere in the span,
    with a UI to spare for the aggressors' edge pairs."""
    model = link.model
    support = model["pulse_t0_ps"] + model["pulse_dt_ps"] * (link.pulse_mv.size - 1)
    longest = max(support, model["pulse_t0_ps"]
                  + model["pulse_dt_ps"] * (link.xtalk_mv.size - 1) + link.ui_ps)
    lowest = int(np.floor((model["pulse_t0_ps"] - last_ps) / link.ui_ps)) - 1
    highest = int(np.ceil((longest - first_ps) / link.ui_ps)) + 1
    return np.arange(lowest, highest + 1)


def cursors(link, tau_ps):
    """Own cursors p(tau + k UI) and one neighbour's edge-pair cursors at sampling time tau
    after bit 0 leaves the driver input; the main cursor is k = 0."""
    offsets = bits_reaching(link, tau_ps, tau_ps)
    times = tau_ps + offsets * link.ui_ps
    own = pulse_at(link, times)
    aggressor = times - link.assumed.aggressor_skew_ps
    edge_pair = xtalk_at(link, aggressor) - xtalk_at(link, aggressor - link.ui_ps)
    main = offsets == 0
    return float(own[main][0]), own[~main], edge_pair


# voltage distributions

def bit_sum(heights, step):
    """Distribution of sum(b_k h_k) over equiprobable bits, on the grid low + i step; each
    bit a two-point distribution, its upper point split between its two nearest grid points."""
    low, pdf = 0.0, np.ones(1)
    for height in heights:
        whole = int(np.floor(height / step))
        fraction = height / step - whole
        first = min(0, whole)
        spread = np.zeros(pdf.size + max(0, whole + 1) - first)
        spread[-first:-first + pdf.size] += 0.5 * pdf
        spread[whole - first:whole - first + pdf.size] += 0.5 * (1 - fraction) * pdf
        spread[whole + 1 - first:whole + 1 - first + pdf.size] += 0.5 * fraction * pdf
        low, pdf = low + first * step, spread
    return low, pdf


def place(values, probabilities, step):
    """Probabilities at arbitrary values put on the grid low + i step, split linearly."""
    low = np.floor(values.min() / step) * step
    position = (values - low) / step
    whole = np.floor(position).astype(int)
    fraction = position - whole
    size = whole.max() + 2
    pdf = (np.bincount(whole, probabilities * (1 - fraction), size)
           + np.bincount(whole + 1, probabilities * fraction, size))
    return low, pdf


def received(link, tau_ps):
    """Pad voltage at time tau into bit 0, for bit 0 at 1 and at 0: the grid's lowest value
    and the two distributions on the grid. Own ISI scaled by the TX ripple as the model
    applies it, (1 + ripple / vdd), plus two independent neighbours, before noise."""
    step = VOLTAGE_STEP_MV
    main, others, edge_pair = cursors(link, tau_ps)
    isi_low, isi = bit_sum(others, step)
    isi_values = isi_low + step * np.arange(isi.size)

    # the supply's ripple is slow against a bit, so its phase is uniform over the bits
    phases = 2 * np.pi * (np.arange(RIPPLE_POINTS) + 0.5) / RIPPLE_POINTS
    scales = 1 + 0.5 * link.model["ripple_mv_pp"] * np.sin(phases) / link.model["vdd_mv"]

    neighbour_low, neighbour = bit_sum(edge_pair, step)
    crosstalk = np.convolve(neighbour, neighbour)
    crosstalk_low = 2 * neighbour_low

    lows, pdfs = [], []
    for bit in (1, 0):
        values = np.outer(scales, bit * main + isi_values).ravel()
        weights = np.tile(isi / RIPPLE_POINTS, RIPPLE_POINTS)
        own_low, own = place(values, weights, step)
        lows.append(own_low + crosstalk_low + link.model["baseline_mv"])
        pdfs.append(np.convolve(own, crosstalk))
    low = min(lows)
    size = max(round((each - low) / step) + pdf.size for each, pdf in zip(lows, pdfs))
    aligned = []
    for each, pdf in zip(lows, pdfs):
        start = round((each - low) / step)
        grid = np.zeros(size)
        grid[start:start + pdf.size] = pdf
        aligned.append(grid)
    return low, aligned[0], aligned[1]


def voltage_ber(link, taus_ps, offset_mv):
    """BER at fixed sampling times, noise and threshold offset included, for each offset."""
    noise = link.assumed.sampler_noise_mv
    result = np.zeros((len(offset_mv), len(taus_ps)))
    for column, tau in enumerate(taus_ps):
        low, one, zero = received(link, tau)
        volts = low + VOLTAGE_STEP_MV * np.arange(one.size)
        for row, offset in enumerate(offset_mv):
            threshold = link.model["vref_mv"] + offset
            missed_one = one @ special.ndtr((threshold - volts) / noise)
            missed_zero = zero @ special.ndtr((volts - threshold) / noise)
            result[row, column] = 0.5 * (missed_one + missed_zero)
    return result


# timing

def timing_pdf(link, step=JITTER_STEP_PS):
    """Offsets of the sampling instant from its nominal time: random jitter of data and clock,
    the RX supply's ripple through the clock path (sinusoidal, so arcsine), and the loop's
    dither between two codes. Returns the offsets and their probabilities."""
    assumed = link.assumed
    random_ps = random_jitter_ps(link)
    sine_ps = supply_jitter_ps(link)
    reach = GAUSSIAN_SPAN * random_ps + sine_ps + assumed.code_ps
    count = max(1, int(np.ceil(reach / step)))
    edges = step * (np.arange(-count, count + 2) - 0.5)
    offsets = 0.5 * (edges[1:] + edges[:-1])

    gaussian = np.diff(special.ndtr(edges / random_ps)) if random_ps > 0 else point(offsets, 0)
    if sine_ps > 0:
        arcsine = np.diff(np.arcsin(np.clip(edges / sine_ps, -1, 1)) / np.pi)
    else:
        arcsine = point(offsets, 0)
    dither = 0.5 * (point(offsets, -0.5 * assumed.code_ps) + point(offsets, 0.5 * assumed.code_ps))

    total = np.convolve(np.convolve(gaussian, arcsine, "same"), dither, "same")
    return offsets, total / total.sum()


def point(offsets, at):
    step = offsets[1] - offsets[0]
    position = (at - offsets[0]) / step
    whole = int(np.floor(position))
    probabilities = np.zeros(offsets.size)
    probabilities[whole] = 1 - (position - whole)
    probabilities[whole + 1] += position - whole
    return probabilities


def random_jitter_ps(link):
    assumed = link.assumed
    tx_clock = assumed.tx_clock_kappa * np.sqrt(link.clock_path_ps)
    return float(np.sqrt(assumed.data_jitter_ps ** 2 + assumed.clock_jitter_ps ** 2
                         + tx_clock ** 2))


def supply_jitter_ps(link):
    assumed = link.assumed
    return (assumed.supply_exponent * link.clock_path_ps
            * 0.5 * assumed.rx_ripple_mv_pp / link.model["vdd_mv"])


def bathtub(link, taus_ps, ber):
    """BER against the nominal sampling time: the fixed-time BER averaged over the timing
    distribution, on the fine grid of the timing distribution."""
    offsets, probabilities = timing_pdf(link)
    step = offsets[1] - offsets[0]
    fine = np.arange(taus_ps[0], taus_ps[-1] + 0.5 * step, step)
    logged = np.interp(fine, taus_ps, np.log10(np.maximum(ber, 10.0 ** LOG_FLOOR)))
    half = offsets.size // 2
    padded = np.pad(10.0 ** logged, half, mode="edge")
    averaged = np.correlate(padded, probabilities, "valid")
    return fine, np.log10(np.maximum(averaged, 10.0 ** LOG_FLOOR))


# lock point

def mean_crossing(link, edge_ps):
    """Mean time at which the line crosses vref between the ckd edges at edge - UI and edge,
    over every bit pattern whose levels at those edges differ, as the detector accepts them."""
    model = link.model
    ui = link.ui_ps
    grid = model["pulse_t0_ps"] + model["pulse_dt_ps"] * np.arange(
        np.ceil((edge_ps - ui - model["pulse_t0_ps"]) / model["pulse_dt_ps"]),
        np.floor((edge_ps - model["pulse_t0_ps"]) / model["pulse_dt_ps"]) + 1)
    times = np.unique(np.concatenate([[edge_ps - ui], grid, [edge_ps]]))

    # the largest cursors enumerated, the rest at their mean
    offsets = bits_reaching(link, times[0], times[-1])
    shapes = pulse_at(link, times[None, :] + offsets[:, None] * ui)
    order = np.argsort(-np.abs(shapes).max(axis=1))
    kept, rest = order[:ENUMERATED_BITS], order[ENUMERATED_BITS:]
    patterns = np.array(list(itertools.product((0.0, 1.0), repeat=kept.size)))
    line = (patterns @ shapes[kept] + 0.5 * shapes[rest].sum(axis=0)
            + model["baseline_mv"] - model["vref_mv"])

    accepted = (line[:, 0] > 0) != (line[:, -1] > 0)
    if not np.any(accepted):
        raise BudgetError(f"no pattern crosses vref between {edge_ps - ui:.1f} and "
                          f"{edge_ps:.1f} ps")
    line = line[accepted]
    above = line > 0
    first = np.argmax(above[:, 1:] != above[:, :1], axis=1)
    rows = np.arange(line.shape[0])
    before, after = line[rows, first], line[rows, first + 1]
    crossing = times[first] + (times[first + 1] - times[first]) * before / (before - after)
    return float(crossing.mean())


@dataclass
class Lock:
    crossing_ps: float
    edge_ps: float
    sampling_ps: float
    duty_split_ps: float


def lock_point(link):
    """The detector's zero: the ckd edge at the mean crossing + UI/2 + det_offset; the sampler
    decides aperture_ps later. Even and odd samplers sit half the duty cycle's error apart."""
    model = link.model
    ui = link.ui_ps
    edge = link.model["pulse_t0_ps"] + model["pulse_dt_ps"] * np.argmax(link.pulse_mv)
    for _ in range(20):
        crossing = mean_crossing(link, edge)
        moved = crossing + 0.5 * ui + model["det_offset_ps"]
        if abs(moved - edge) < 1e-3:
            break
        edge = moved
    else:
        raise BudgetError("the detector's lock point does not settle")
    duty_split = (0.02 * model["ckd_duty_pct"] - 1) * ui
    return Lock(crossing, moved, moved + model["aperture_ps"], duty_split)


# figures

def eye_edges(phases, log_ber, start, target=TARGET_BER):
    """Phases on either side of start where the bathtub rises through the target, linear in
    log10 BER; start moves to the bathtub's floor if it lies above the target there."""
    limit = np.log10(target)
    index = int(np.argmin(np.abs(phases - start)))
    if log_ber[index] >= limit:
        index = int(np.argmin(log_ber))
        if log_ber[index] >= limit:
            return phases[index], phases[index]
    below = log_ber < limit
    left = index
    while left > 0 and below[left - 1]:
        left -= 1
    right = index
    while right < phases.size - 1 and below[right + 1]:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise BudgetError("the bathtub stays below the target at the end of its window")
    return (crossing_of(phases[left - 1:left + 1], log_ber[left - 1:left + 1], limit),
            crossing_of(phases[right:right + 2], log_ber[right:right + 2], limit))


def crossing_of(phases, log_ber, limit):
    return float(phases[0] + (phases[1] - phases[0])
                 * (limit - log_ber[0]) / (log_ber[1] - log_ber[0]))


def margin_ps(sampling_ps, left_ps, right_ps, lock_error_ps, duty_split_ps):
    """Twice the distance from the worse sampler of the worse lane to the nearer edge."""
    nearer = min(sampling_ps - left_ps, right_ps - sampling_ps)
    return 2 * (nearer - lock_error_ps - 0.5 * abs(duty_split_ps))


@dataclass
class Budget:
    margin_ui: float
    opening_ui: float
    sampling_offset_ps: float
    ber_at_lock: float
    threshold_offset_mv: float
    lock: Lock
    left_ps: float
    right_ps: float
    phases_ps: np.ndarray
    log_ber: np.ndarray


def budget(link):
    """Figures of the lane at the worse sign of the residual offset."""
    lock = lock_point(link)
    ui = link.ui_ps
    taus = lock.sampling_ps + np.arange(-ui, ui + 0.5 * PHASE_STEP_PS, PHASE_STEP_PS)
    offsets = (link.assumed.residual_offset_mv, -link.assumed.residual_offset_mv)
    fixed_time = voltage_ber(link, taus, offsets)

    found = []
    for offset, ber in zip(offsets, fixed_time):
        phases, log_ber = bathtub(link, taus, ber)
        left, right = eye_edges(phases, log_ber, lock.sampling_ps)
        margin = margin_ps(lock.sampling_ps, left, right,
                           link.assumed.lock_sigmas * link.assumed.lock_sigma_ps,
                           lock.duty_split_ps)
        samplers = lock.sampling_ps + 0.5 * lock.duty_split_ps * np.array([-1, 1])
        at_lock = float(np.interp(samplers, phases, log_ber).max())
        centre = 0.5 * (left + right)
        found.append(Budget(margin / ui, (right - left) / ui, lock.sampling_ps - centre, at_lock,
                            offset, lock, left, right, phases, log_ber))
    return min(found, key=lambda each: each.margin_ui)


def eye_map(link, taus_ps, volts_mv):
    """log10 of the received voltage's density per mV, and log10 BER with the threshold at each
    voltage and the timing distribution applied, over sampling times and voltages."""
    step = VOLTAGE_STEP_MV
    noise = link.assumed.sampler_noise_mv
    reach = int(np.ceil(GAUSSIAN_SPAN * noise / step))
    cells = step * (np.arange(-reach, reach + 2) - 0.5)
    kernel = np.diff(special.ndtr(cells / noise))

    density = np.zeros((volts_mv.size, taus_ps.size))
    ber = np.zeros((volts_mv.size, taus_ps.size))
    for column, tau in enumerate(taus_ps):
        low, one, zero = received(link, tau)
        one, zero = np.convolve(one, kernel), np.convolve(zero, kernel)
        grid = low - reach * step + step * np.arange(one.size)

        # a one read below the threshold, a zero read above it
        below = np.cumsum(one)
        above = np.cumsum(zero[::-1])[::-1]
        missed_one = np.interp(volts_mv, grid + 0.5 * step, below, left=0.0, right=1.0)
        missed_zero = np.interp(volts_mv, grid - 0.5 * step, above, left=1.0, right=0.0)
        ber[:, column] = 0.5 * (missed_one + missed_zero)
        density[:, column] = np.interp(volts_mv, grid, 0.5 * (one + zero) / step, left=0.0,
                                       right=0.0)

    offsets, probabilities = timing_pdf(link, taus_ps[1] - taus_ps[0])
    half = offsets.size // 2
    for row in range(volts_mv.size):
        padded = np.pad(ber[row], half, mode="edge")
        ber[row] = np.correlate(padded, probabilities, "valid")
    floor = 10.0 ** LOG_FLOOR
    return np.log10(np.maximum(density, floor)), np.log10(np.maximum(ber, floor))


# printout

def report(link, result):
    assumed = link.assumed
    lock = result.lock
    lines = [("margin_ui", result.margin_ui), ("opening_ui", result.opening_ui),
             ("sampling_offset_ps", result.sampling_offset_ps),
             ("ber_at_lock", result.ber_at_lock)]
    text = [f"{name} = {value:.4f}" for name, value in lines]
    if result.ber_at_lock <= LOG_FLOOR:
        text.append(f"# ber_at_lock lies below 1e{LOG_FLOOR:.0f}, the floor of the arithmetic")
    text.append("# figures of the model's pulse and crosstalk responses, not of a transistor run")
    text.append("# ber_at_lock is a log10. margin_ui is twice the distance from the worse "
                f"sampler of a lane at {assumed.lock_sigmas:g} sigma of lock spread to the "
                f"nearer {TARGET_BER:g} edge")
    text.append(f"threshold_offset_mv = {result.threshold_offset_mv:.3f}")
    text.append(f"left_edge_ps = {result.left_ps:.3f}")
    text.append(f"right_edge_ps = {result.right_ps:.3f}")
    text.append("# times after the bit leaves the TX driver input")
    text.append(f"mean_crossing_ps = {lock.crossing_ps:.3f}")
    text.append(f"lock_edge_ps = {lock.edge_ps:.3f}")
    text.append(f"sampling_ps = {lock.sampling_ps:.3f}")
    text.append(f"duty_split_ps = {lock.duty_split_ps:.3f}")
    text.append("# from the block runs")
    for key in ("det_offset_ps", "aperture_ps", "ripple_mv_pp", "ckd_duty_pct", "vref_mv"):
        text.append(f"{key} = {link.model[key]:.3f}")
    text.append(f"clock_path_ps = {link.clock_path_ps:.3f}")
    for field in fields(assumed):
        reason = "given by the caller" if field.name in link.given else REASONS[field.name]
        text.append(f"# {reason}")
        text.append(f"{field.name} = {getattr(assumed, field.name):.3f}")
    text.append("# derived: data, clock and TX clock jitter over the clock path, in quadrature")
    text.append(f"random_jitter_ps = {random_jitter_ps(link):.3f}")
    text.append("# derived: amplitude of the RX ripple's jitter through the clock path")
    text.append(f"supply_jitter_ps = {supply_jitter_ps(link):.3f}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget.statistical_eye")
    parser.add_argument("folder", help="parameter folder of the block runs")
    parser.add_argument("--lock-sigma-ps", type=float,
                        help="lock spread sigma, by default from the folder's edge slopes")
    parser.add_argument("--code-ps", type=float,
                        help="delay line step, by default the folder's mean step")
    options = parser.parse_args(argv)
    try:
        link = load(options.folder, options.lock_sigma_ps, options.code_ps)
        result = budget(link)
    except BudgetError as error:
        print(f"statistical_eye: {error}", file=sys.stderr)
        return 1
    print(report(link, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
