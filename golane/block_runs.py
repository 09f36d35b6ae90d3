"""Block runs of the real-number model: short transistor runs at one corner whose figures the
model reads from a parameter folder (model.txt, pulse_mv.txt, xtalk_mv.txt).

Times in the figures are in ps and voltages in mV. Pulse and crosstalk samples are taken from
the launch edge at the TX driver's input, and the clock table and its drift from the RX clock
pad's rising mid crossing to the ckd rising crossing it launches.
"""

import math
import sys
from pathlib import Path

import numpy as np

from golane import (delay_bench, delay_schedule, delay_static, delay_steps, detector,
                    model_params, prbs, spice, stimulus)
from golane.codes import MIDDLE_TRIM

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches/blocks"
LIBRARY = ROOT / "benches/lib"

UI = 1.0 / 12e9
PERIOD = 2 * UI
WORD = 16 * UI
EDGE = 20e-12
T_RAMP = delay_bench.SUPPLY_RAMP
SWING = 0.35

SOLVER = delay_bench.SOLVER
MAX_STEP = delay_bench.MAX_STEP
RUN_END = delay_bench.RUN_END

# at most two ngspice processes, one thread each
PARALLEL = 2

# pulse and crosstalk: one isolated 1 bit on the lane, then one rising edge on a neighbour
# once the pulse has died away; both are sampled on one grid from their launch edges
T_PULSE = 0.4e-9
T_CROSSTALK = T_PULSE + 1.3e-9
SAMPLE_STEP = UI / 20
SAMPLES = 264
BASELINE_WINDOW = 0.12e-9

# clock path: the clock runs from t = 0 with both supplies up. The front end (TX clock driver,
# trace, pads, receiver and fan-out) starts where a run of it alone left off, every node voltage
# and inductor current, so only the line and its loads start from 0 V, and edges are paired
# from LINE_START on. The line's pins never move while a measured edge is in it, so each code
# is held for the pins' settle, one rising launch and its delay bound, and the last code half a
# period longer for ckd's duty cycle. The run fails if the receiver's delay from the pad to ck
# still moves more than CREEP_LIMIT a period at code 0
CLOCK_CODES = model_params.CLOCK_CODES
LINE_START = 0.3e-9
RELEASE = 0.35e-9
CREEP_LIMIT = 0.1e-12

# the front end alone runs from 0 V with the clock running until its receiver has settled, and
# stops a quarter period after a rise of the source, where the source is flat. The receiver
# settles more slowly at ss. Its last periods are kept to check the settle and to extrapolate
# its remaining creep. The periods are those that settle it at each process with that
# corner's passives; the receiver's coupling settles with the product of rscale and cscale, so
# a larger product than the process's own lengthens the run in proportion
FRONT_PERIODS = {"tt": 18, "ss": 27, "ff": 15}
FRONT_PASSIVES = {"tt": 1.0, "ss": 1.44, "ff": 0.64}
SEED_PHASE = PERIOD / 4
FRONT_KEPT = 3
FRONT_CREEP = 0.05e-12

# .ic does not reach the devices' internal nodes, which start at 0 V and kick the receiver's
# coupling node x by about 2 mV, a charge that then settles as slowly as from a cold start. Two
# seeded runs of the front end alone read the kick two periods in, from the plain seed and from
# the seed less that kick, and x's seed goes where the line through the two puts the kick at
# zero. The second kick is about half the first, so one step would not do
KICK_NODE = "xckrx.x"
KICK_PERIODS = 2
KICKS = 2

# drift: the clock path at the middle code at the two ends of the supply and temperature range,
# with the line held there. Only the RX die's supply and the temperature move, as in the
# tracking bench's drift points, so the TX clock driver keeps the corner's supply. A point that
# is the corner itself reads 0 and is not run. Each point's front end is seeded from a run of
# it alone at the point, and its bound takes the larger factor of its corner and the corner
# nearest the point
DRIFT_CODE = delay_schedule.DRIFT_CODES[1]
DRIFT_POINTS = {"fast": (0.735, 0.0), "slow": (0.665, 105.0)}
DRIFT_NEAREST = {"fast": "ff", "slow": "ss"}

# A drift run's edges pair around the corner's own delay at the middle code scaled by these.
# The runs so far moved it by -8 to -21% at the fast point and +13 to +27% at the slow one,
# so the guess lies within 45 ps of the delay, inside half a period. With the line's share of
# the bound, which grows with the wire loads, the fast point at ss with wire = 2 paired each
# ckd edge with the launch a period early and read +95.9 ps for -70.7
DRIFT_EXPECTED = {"fast": 0.85, "slow": 1.2}
DRIFT_LAUNCH = LINE_START + delay_steps.LEAD + delay_static.SETTLE

# edges pair by window around an estimate of the line's delay, LINE_SHARE of a code's bound,
# which the runs so far put within 50 ps of the delay at every corner and drift point, and the
# window follows each run's own ratio from edge to edge
LINE_SHARE = 0.69

# pin changes are placed on ck's rising edges, from the driver's edge, the data lane's delay
# to its pad and RECEIVER_EARLY; the guess must err early, because a launch later than
# guessed eats the bound's slack, while one earlier is not certain and fails the run
RECEIVER_EARLY = 15e-12
ALIGN_MARGIN = 10e-12

# the line's delay still moves after its pins have settled: at code 35 it read 0.45 ps longer
# for a launch 62 ps after the pins moved than for one 229 ps after, while launches from about
# 90 ps on matched the table of two launches a code within 0.1 ps. Each change is therefore
# made as soon as the code before it allows, and its launch comes LINE_SETTLE after the bare
# settle at the earliest, which leaves at least 100 ps at tt
LINE_SETTLE = 30e-12

# delay bound of a code, pad to ckd: BOUND_BASE + code * BOUND_SLOPE at tt, times the
# corner's factor and the wire loads' share; a bound found short fails the run
BOUND_BASE = 150e-12
BOUND_SLOPE = 2.6e-12
BOUND_FACTOR = {"tt": 1.1, "ss": 1.45, "ff": 1.05}

# detector: three clock phases against the data, one a word, with three isolated transitions
# a word on ckd edges 0, 4 and 9 UI apart, so that each word holds both parities and accepts
# at least one whatever the phase
DETECTOR_PHASES = (-0.2, -0.05, 0.1)
DETECTOR_EDGES = (0, 4, 9)
CLEAR_SHARE = 0.2
DETECTOR_CLOCK = 0.2e-9
DETECTOR_RELEASE = DETECTOR_CLOCK + 0.25 * PERIOD
DETECTOR_WORDS = 3
SIGN_READ = 0.2e-9

# the kit inverter that stands in for the delay line's output delays ckd by about this
CKD_DELAY_GUESS = 21e-12
CKD_FIRST = DETECTOR_CLOCK + EDGE / 2 + CKD_DELAY_GUESS

# the word_timing block, with det_en rising as rx_divider leaves reset, opens its first enable
# gap on ckd rise FIRST_GAP counted from the first. The transitions are placed by the block's
# gap and the end of its pump reset from that rise, by process (this deck's own runs at tt, ss
# and ff); the run then checks every transition against the gaps and resets that it measures
FIRST_GAP = 9
GAP_FALL = {"tt": 13e-12, "ss": 53e-12, "ff": -11e-12}
RESET_FALL = {"tt": 320e-12, "ss": 384e-12, "ff": 281e-12}
DECIDE = {"tt": 216e-12, "ss": 264e-12, "ff": 185e-12}

# the pump is held in reset until det_en rises and then runs a short word without
# transitions. A first word run straight from the long reset read about 90 mV high, so only
# words that start from a reset no longer than RESET_LONGEST, twice a word's own, are fitted
RESET_LONGEST = 180e-12

# pad crossings keep clear of a word's reset and of the gap that ends it
TRANSITION_AFTER_RESET = 30e-12
TRANSITION_BEFORE_GAP = UI + 20e-12

# the pump's switched-capacitor bias settles over about 10 ns, so a run of the pump alone
# finds its level and the detector run starts from it
BIAS_WORDS = 12

# samplers: trim codes and the ramp that finds each threshold, centred on a guess from the
# first tt runs of these ramps. The steps grow towards code 0, whose threshold lies near
# -210 mV, below the pad's range, so its ramp takes the input below ground. A ramp decided all
# zeros lies below its threshold and one decided all ones above it; such a code runs again
# with its ramp moved a width up or down, at most TRIM_MOVES times (code 0's threshold is near
# -160 mV at ss, 0.665 V and 0 C)
TRIM_CODES = model_params.TRIM_CODES
TRIM_GUESS_MV = (-210.0, -57.0, 4.0, 46.0, 82.0)
TRIM_HALF_MV = (30.0, 20.0, 20.0, 20.0, 20.0)
TRIM_MOVES = 3
SAMPLER_CLOCK = 0.25e-9

# the samplers' clock inverters delay their clocks by about this
SAMPLER_CLOCK_DELAY = 8.5e-12
SAMPLER_DECISIONS = 12
SAMPLER_FIRST = 2

# aperture: rising and falling test edges on alternate periods, walked past the clock's
# rising edge
APERTURE_FROM = -2e-12
APERTURE_STEP = 3.4e-12

# supply: the lane's driver and 16 neighbours on PRBS7 phases of their own; the ripple is
# read over one whole pattern period after the tank's ring has died. A 10 ps largest step moved
# the ripple at tt by 0.01 mV against 5 ps
NEIGHBOURS = 17
SUPPLY_START = 0.2e-9
SUPPLY_SETTLE = 2.5e-9
SUPPLY_STEP = 10e-12

FLOATS = ("vdd", "rscale", "cscale", "wire", "temp")


def fail(message):
    raise spice.BenchError(message)


def environment():
    env = spice.bench_environment(["HEADER", "NETLIST", "VDD", "TEMP", "CORNER", "PROCESS",
                                   "RSCALE", "CSCALE", "WIRE"])
    for name in FLOATS:
        try:
            env[name] = float(env[name])
        except ValueError:
            fail(f"SIGNOFF_{name.upper()} is not a number: {env[name]}")
    return env


# decks

def parameters(**values):
    return ".param " + " ".join(f"{name}={value:.9e}" for name, value in values.items())


def template(name):
    return (BLOCKS / f"{name}.sp").read_text()


def includes(env, *libraries):
    return ([f".include {env['header']}", f".include {env['netlist']}"]
            + [f".include {LIBRARY / f'{name}.sp'}" for name in libraries])


def control(name, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
            f"echo {RUN_END}", "rusage tranpoints traniter trantime",
            f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc"]


def deck(env, name, libraries, body, stop, vectors, step=MAX_STEP):
    """Job of one ngspice run: its deck, waveform file and stop time."""
    text = "\n".join(
        [f"* golane block run {name} at {env['corner']}"] + includes(env, *libraries)
        + [parameters(ui=UI, edge=EDGE, tramp=T_RAMP, swing=SWING)] + body
        + [SOLVER, f".tran 1p {stop:.9e} 0 {step:.1e} uic"] + control(name, vectors)
        + [".end", ""])
    return name, text, [f"{name}.dat"], stop


def source(name, node, times, levels):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in zip(times, levels)]
    rows = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return f"v{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def clock_source(name, node, start, vdd, inverse=False):
    low, high = (vdd, 0.0) if inverse else (0.0, vdd)
    return (f"v{name} {node} 0 pulse({low} {high} {start:.9e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.9e} {PERIOD:.9e})")


def tie(node, high, rail="vdd"):
    return f"rtie_{node} {node} {rail if high else '0'} 100"


# waveforms

def crossings(wave, name, level, rising=None):
    if name not in wave:
        fail(f"the waveform lacks {name}")
    times, directions = delay_steps.crossings(wave["time"], wave[name], level)
    if rising is None:
        return times
    return times[directions == (1 if rising else -1)]


def mean_between(wave, name, start, stop):
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        fail(f"fewer than two points of {name} between {start:.4e} and {stop:.4e} s")
    return float(np.mean(wave[name][inside]))


def first_after(times, time, what):
    later = times[times > time]
    if later.size == 0:
        fail(f"no {what} after {time:.4e} s")
    return float(later[0])


def last_before(times, time, what):
    earlier = times[times < time]
    if earlier.size == 0:
        fail(f"no {what} before {time:.4e} s")
    return float(earlier[-1])


def samples(wave, name, start, count, offset=0.0):
    times = start + SAMPLE_STEP * np.arange(count)
    try:
        return spice.sample(wave["time"], wave[name], times) - offset
    except ValueError as error:
        fail(f"{name}: {error}")


# pulse and crosstalk

def channel_job(env):
    vdd = env["vdd"]
    pulse = stimulus.pwl_points([1, 0], UI, T_PULSE, EDGE, 0.0, vdd)
    step = stimulus.pwl_points([1], UI, T_CROSSTALK, EDGE, 0.0, vdd)
    stop = T_CROSSTALK + (SAMPLES + 4) * SAMPLE_STEP
    body = [template("channel"), source("victim", "victim_src", *pulse),
            source("aggressor", "aggressor_src", *step)]
    vectors = ["v(din)", "v(din_aggressor)", "v(pad_rx)", "v(ref)"]
    return deck(env, "channel", ["channel", "aggressor"], body, stop, vectors)


def channel_figures(wave, vdd):
    """Baseline, pulse and crosstalk in volts, the data's delay from the driver's input to the
    pad's crossing of ref on a rising edge, and the pad's slope there."""
    launch = first_after(crossings(wave, "v(din)", vdd / 2, True), 0.0, "launch at din")
    baseline = mean_between(wave, "v(pad_rx)", launch - BASELINE_WINDOW, launch - 10e-12)
    pulse = samples(wave, "v(pad_rx)", launch, SAMPLES, baseline)

    edge = first_after(crossings(wave, "v(din_aggressor)", vdd / 2, True), launch,
                       "aggressor edge")
    before = mean_between(wave, "v(pad_rx)", edge - BASELINE_WINDOW, edge - 10e-12)
    crosstalk = samples(wave, "v(pad_rx)", edge, SAMPLES, before)

    ref = mean_between(wave, "v(ref)", launch, edge)
    crossing = first_after(crossings(wave, "v(pad_rx)", ref, True), launch, "pad crossing ref")
    slope = float(np.interp(crossing, wave["time"], np.gradient(wave["v(pad_rx)"], wave["time"])))
    return {"baseline": baseline, "pulse": pulse, "crosstalk": crosstalk, "ref": ref,
            "delay": crossing - launch, "slope": slope}


def check_pulse(pulse, crosstalk):
    peak = float(np.max(pulse))
    if not peak > 0.05:
        fail(f"the pulse peaks at {1e3 * peak:.1f} mV")
    tail = float(np.max(np.abs(pulse[-SAMPLES // 10:])))
    if tail > 0.02 * peak:
        fail(f"the pulse's tail is still {1e3 * tail:.1f} mV at its last samples")
    if float(np.max(np.abs(crosstalk[-SAMPLES // 10:]))) > 0.02 * peak:
        fail("the crosstalk has not died away by its last samples")


# supply ripple

def supply_job(env):
    vdd = env["vdd"]
    stop = SUPPLY_START + SUPPLY_SETTLE + 127 * UI + 10e-12
    count = int(np.ceil((stop - SUPPLY_START) / UI)) + 1
    body = [template("supply")]
    for index in range(NEIGHBOURS):
        pattern = np.roll(prbs.prbs7(count + 127), 7 * index)[:count]
        body.append(source(f"nb{index}", f"nb{index}_src",
                           *stimulus.pwl_points(pattern, UI, SUPPLY_START, EDGE, 0.0, vdd)))
        body += [f"rnb{index} nb{index}_src nb{index} 100",
                 f"xnb{index} nb{index} vdd_die 0 neighbour"]
    return deck(env, "supply", ["tx_supply", "neighbour"], body, stop, ["v(vdd_die)"],
                step=SUPPLY_STEP)


def ripple(t, v, start, length):
    """Peak to peak of v over [start, start + length], and the frequency of the largest line
    of its spectrum over that window, which must span whole periods of the stimulus."""
    grid = start + length * np.arange(512) / 512
    try:
        values = spice.sample(t, v, grid)
    except ValueError as error:
        fail(f"supply: {error}")

    # the package's L/R time constant is about 10 ns, so the drop that the drivers' mean
    # current makes is still settling over the window; its trend is taken out
    values = values - np.polyval(np.polyfit(grid, values, 1), grid)
    spectrum = np.abs(np.fft.rfft(values))
    line = int(np.argmax(spectrum[1:])) + 1
    return float(values.max() - values.min()), line / length


# pump bias

def bias_job(env):
    body = [template("pump_bias")]
    return deck(env, "bias", [], body, BIAS_WORDS * WORD, ["v(xcp.bias)", "v(xcp.biasf)"])


def bias_levels(wave):
    t = wave["time"]
    last = t >= t[-1] - 2 * WORD
    return {node: float(wave[f"v(xcp.{node})"][last].mean()) for node in ("bias", "biasf")}


# clock path

def bound_factor(env, nearest=None):
    factor = BOUND_FACTOR.get(env["corner"], max(BOUND_FACTOR.values()))
    if nearest is not None:
        factor = max(factor, BOUND_FACTOR[nearest])
    return factor * (1 + 0.5 * (env["wire"] - 1))


def point_supply(env, point):
    """RX supply and temperature of a front end run: the corner's, or a drift point's."""
    return (env["vdd"], env["temp"]) if point == "corner" else DRIFT_POINTS[point]


def front_body(env, point, clock):
    """The front end with both supplies up from t = 0, the RX die's at the point, and the clock
    source line."""
    vdd, _ = point_supply(env, point)
    return [parameters(ui=UI, edge=EDGE, tramp=T_RAMP), f".include {LIBRARY / 'channel.sp'}",
            f".include {LIBRARY / 'aggressor.sp'}", f".include {LIBRARY / 'clock_fanout.sp'}",
            f"vsupply vdd 0 {vdd:.6g}", template("clock_path"), clock]


def seeded_clock(vdd):
    """The clock source of a seeded run: at t = 0 it is where the front end run left it, a
    quarter period into its high half."""
    return (f"vclock clock_src 0 pulse({vdd} 0 {SEED_PHASE:.9e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.9e} {PERIOD:.9e})")


def front_periods(env):
    """Periods of the front end's run from 0 V: its process's, lengthened where the passives'
    product exceeds that of the process's corner."""
    process = env["process"]
    if process not in FRONT_PERIODS:
        fail(f"no front end settle is known for process {process}")
    ratio = env["rscale"] * env["cscale"] / FRONT_PASSIVES[process]
    return math.ceil(FRONT_PERIODS[process] * max(1.0, ratio) - 1e-9)


def front_job(env, point):
    """The front end alone from 0 V with the clock running, keeping its last periods and the
    state at its stop, every vector of it."""
    _, temp = point_supply(env, point)
    stop = front_periods(env) * PERIOD + SEED_PHASE
    name = f"front_{point}"
    body = front_body(env, point, clock_source("clock", "clock_src", 0.0, env["vdd"]))
    vectors = ["v(padc_rx)", "v(ck)", f"v({KICK_NODE})"]
    text = "\n".join(
        [f"* golane block run front end at {env['corner']}, {point}"] + includes(env) + body
        + [SOLVER, f".tran 1p {stop:.9e} {stop - FRONT_KEPT * PERIOD:.9e} {MAX_STEP:.1e} uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
           f"option temp={temp:g}", "run", f"echo {RUN_END}",
           "rusage tranpoints traniter trantime", f"wrdata {name}.dat " + " ".join(vectors),
           f"wrdata {name}.state all", "quit", ".endc", ".end", ""])
    return name, text, [f"{name}.dat"], stop


def read_state(path):
    """Every vector of a front end run at its last time point, by name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if len(lines) < 2 or len(lines[-1]) != len(lines[0]):
        fail(f"{path} holds no complete state")
    try:
        values = [float(value) for value in lines[-1]]
    except ValueError:
        fail(f"{path}: the state is not numeric")
    state = {name: value for name, value in zip(lines[0], values) if name != "time"}
    if not all(np.isfinite(list(state.values()))) or KICK_NODE not in state:
        fail(f"{path} holds no finite state of the front end")
    return state


def front_level(wave, vdd):
    """x at the front end run's stop, carried two periods on with its creep over the last
    period, once the receiver has settled."""
    t = wave["time"]
    pad = wave["v(padc_rx)"]
    pad_rising = crossings(wave, "v(padc_rx)", 0.5 * (pad.max() + pad.min()), True)
    launched = crossings(wave, "v(ck)", vdd / 2, True)
    receiver = [edge - last_before(pad_rising, edge, "clock pad edge") for edge in launched
                if edge > pad_rising[0]]
    if len(receiver) < 2:
        fail("the front end run keeps fewer than two ck edges")
    if abs(receiver[-1] - receiver[-2]) > FRONT_CREEP:
        fail(f"the front end alone still moves {1e12 * (receiver[-1] - receiver[-2]):.3f} ps a "
             "period at its stop")
    now, before = np.interp([t[-1], t[-1] - PERIOD], t, wave[f"v({KICK_NODE})"])
    return float(now + KICK_PERIODS * (now - before))


def kick(wave, level):
    """How far a seeded run's x lies from the front end's own two periods in."""
    return float(np.interp(KICK_PERIODS * PERIOD, wave["time"], wave[f"v({KICK_NODE})"])) - level


def next_correction(kicks):
    """Correction of x's seed after the kicks seen so far, as (correction, kick) pairs: the
    first kick taken out as it is, then the zero of the line through the last two."""
    correction, found = kicks[-1]
    if len(kicks) == 1:
        return correction - found
    before, found_before = kicks[-2]
    if found == found_before:
        fail("two kick runs show the same kick, so the seed cannot be corrected")
    return correction - found * (correction - before) / (found - found_before)


def seed_lines(state, corrections):
    """.ic lines for every node voltage of the state and alter lines for every inductor
    current, with the corrections added to their nodes."""
    voltages, alters = [], []
    for name, value in state.items():
        value += corrections.get(name, 0.0)
        if name.endswith("#branch"):
            if name.startswith("l."):
                alters.append(f"alter @{name[:-len('#branch')]}[ic] = {value:.12g}")
        elif "#" not in name:
            voltages.append(f"v({name})={value:.12g}")
    if not voltages or not alters:
        fail("the front end state has no node voltages or no inductor currents")
    lines = [".ic " + " ".join(voltages[k:k + 6]) for k in range(0, len(voltages), 6)]
    return lines, alters


def kick_job(env, point, state, corrections, index):
    """The front end alone from the corrected state for two periods."""
    _, temp = point_supply(env, point)
    ic, alters = seed_lines(state, corrections)
    name = f"kick_{point}_{index}"
    stop = KICK_PERIODS * PERIOD + 10e-12
    body = front_body(env, point, seeded_clock(env["vdd"])) + ic
    vectors = [f"v({KICK_NODE})"]
    text = "\n".join(
        [f"* golane block run front end kick at {env['corner']}, {point}"] + includes(env)
        + body + [SOLVER, f".tran 1p {stop:.9e} 0 {MAX_STEP:.1e} uic", ".control",
                  "set wr_singlescale", "set wr_vecnames", "set numdgt=12"] + alters
        + [f"option temp={temp:g}", "run", f"echo {RUN_END}", "rusage tranpoints traniter trantime",
           f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc", ".end", ""])
    return name, text, [f"{name}.dat"], stop


def clock_schedule(env, ck_rise):
    """Pin changes (source time, code) and stop time. ck rises on a grid through ck_rise, and
    each change comes as soon as the last code's launch has left the line, with the next
    rising launch after the pins' settle; the last code is held half a period longer for a
    falling edge."""
    factor = bound_factor(env)
    lead = delay_steps.LEAD + delay_static.SETTLE + EDGE + ALIGN_MARGIN + LINE_SETTLE
    schedule = [(0.0, CLOCK_CODES[0])]
    first = LINE_START + delay_steps.LEAD + delay_static.SETTLE
    launch = ck_rise + PERIOD * np.ceil((first - ck_rise) / PERIOD)
    ready = launch + factor * BOUND_BASE + delay_static.CLEAR
    for code in CLOCK_CODES[1:]:
        schedule.append((float(ready), code))
        launch = ck_rise + PERIOD * np.ceil((ready + lead - ck_rise) / PERIOD)
        ready = launch + factor * (BOUND_BASE + code * BOUND_SLOPE) + delay_static.CLEAR
    return schedule, float(ready + EDGE + PERIOD / 2)


def first_rise():
    """Mid crossing of the seeded clock source's first rise."""
    return SEED_PHASE + PERIOD / 2 + EDGE / 2


def clock_job(env, netlist, delay, state, corrections):
    vdd = env["vdd"]
    schedule, stop = clock_schedule(env, first_rise() + delay + RECEIVER_EARLY)
    rails = delay_bench.pin_rails(schedule, "p", held_first=True)
    rail_lines, nodes = delay_bench.rail_sources(schedule, rails, vdd, stop)
    line, pins = delay_bench.merged_dut(netlist, schedule, rails, nodes)
    ic, alters = seed_lines(state, corrections)
    body = (front_body(env, "corner", seeded_clock(vdd)) + ic + rail_lines + line
            + delay_bench.loads(RELEASE))
    vectors = delay_bench.VECTORS + ["v(padc_rx)", "v(din_clock)"]
    text = delay_bench.deck(env, f"block run clock path at {env['corner']}", body, stop,
                            [(alters, "clock.dat", vectors, vdd)], pins)
    return ("clock", text, ["clock.dat"], stop), schedule


def drift_points(env):
    """The drift points that need a run at the corner, by name."""
    return [point for point, (vdd, temp) in DRIFT_POINTS.items()
            if abs(vdd - env["vdd"]) > 1e-6 or abs(temp - env["temp"]) > 1e-6]


def drift_bound(env, point):
    """Delay bound of the middle code at a drift point, pad to ckd."""
    return bound_factor(env, DRIFT_NEAREST[point]) * (BOUND_BASE + DRIFT_CODE * BOUND_SLOPE)


def drift_stop(env, point):
    """Stop time of a drift run: two periods past the earliest launch that is measured, the
    bound of the middle code and the clearance of its edge."""
    return (DRIFT_LAUNCH + 2 * PERIOD + drift_bound(env, point) + delay_static.CLEAR
            + PERIOD / 4)


def drift_job(env, netlist, point, state, corrections):
    """The clock path with the line held at the middle code, its pins tied to the RX supply,
    at one drift point."""
    vdd, temp = DRIFT_POINTS[point]
    stop = drift_stop(env, point)
    schedule = [(0.0, DRIFT_CODE)]
    rails = delay_bench.pin_rails(schedule, "p", held_first=True)
    line, pins = delay_bench.merged_dut(netlist, schedule, rails,
                                        {delay_bench.HIGH: "vdd", delay_bench.LOW: "0"})
    ic, alters = seed_lines(state, corrections)
    body = (front_body(env, point, seeded_clock(env["vdd"])) + ic + line
            + delay_bench.loads(RELEASE))
    name = f"drift_{point}"
    vectors = delay_bench.VECTORS + ["v(padc_rx)"]
    text = delay_bench.deck(env, f"block run clock path drift at {env['corner']}, {vdd} V, "
                                 f"{temp:g} C", body, stop,
                            [(alters + [f"option temp={temp:g}"], f"{name}.dat", vectors, vdd)],
                            pins)
    return name, text, [f"{name}.dat"], stop


def rising_pairs(wave, schedule, vdd, estimate, flight):
    """ck rises after LINE_START and the ckd rises they launched, paired by window around the
    line's estimated delay at the codes of each flight, runt pulses left out."""
    try:
        records, _, unpaired = delay_steps.edges(wave, schedule, vdd, PERIOD, LINE_START, flight,
                                                 estimate, track=True)
    except delay_steps.StepError as error:
        fail(str(error))
    if unpaired:
        fail(f"{len(unpaired)} ckd or ckdb edges lost or unexplained, the first at "
             f"{unpaired[0][2]:.4e} s")
    rising = sorted((record.launch, record.launch + record.delay) for record in records
                    if record.signal == "ckd" and record.direction > 0)
    if not rising:
        fail("no ckd rise paired with its ck rise")
    launched, arrived = np.array(rising).T
    return launched, arrived


def drift_delay(wave, vdd, bound, expected=None):
    """Pad to ckd delay of the last ckd rise of a drift run, launched from DRIFT_LAUNCH on.
    Edges pair around expected, the pad to ckd delay that the point is thought to have, less
    the run's own receiver delay, or else around the line's share of bound."""
    t = wave["time"]
    late = t > t[-1] - 4 * PERIOD
    pad = wave["v(padc_rx)"]
    pad_rising = crossings(wave, "v(padc_rx)", 0.5 * (pad[late].max() + pad[late].min()), True)
    line = LINE_SHARE * bound
    if expected is not None:
        ck_rising = crossings(wave, "v(ck)", vdd / 2, True)
        last = ck_rising[-1]
        line = expected - (last - last_before(pad_rising, last, "clock pad edge"))
    launched, arrived = rising_pairs(wave, [(0.0, DRIFT_CODE)], vdd, lambda code: line, bound)
    certain = (launched >= DRIFT_LAUNCH) & (arrived + delay_static.CLEAR <= wave["time"][-1])
    if not np.any(certain):
        fail("no certain ckd edge in the drift run")
    index = int(np.flatnonzero(certain)[-1])
    pad_edge = last_before(pad_rising, launched[index], "clock pad edge")
    if launched[index] - pad_edge > 0.75 * PERIOD:
        fail(f"ck rose {1e12 * (launched[index] - pad_edge):.1f} ps after the pad in the drift "
             "run")
    check_settled(crossings(wave, "v(ck)", vdd / 2, True), pad_rising, launched[index])
    return float(arrived[index] - pad_edge)


def drift_figures(delays, table, drifts):
    """drift_fast_ps and drift_slow_ps: each point's delay less the table's at the middle
    code, in ps, and 0 for a point that is the corner itself. The fast point must be the
    faster, or an edge was paired with the wrong launch."""
    if DRIFT_CODE not in table:
        fail(f"the clock table has no code {DRIFT_CODE}")
    found = {}
    for point in DRIFT_POINTS:
        if point in drifts:
            delay = delays.get(point)
            if delay is None or not np.isfinite(delay) or not 0.5 < delay / table[DRIFT_CODE] < 2:
                fail(f"the {point} drift point has no delay that fits the table's "
                     f"{1e12 * table[DRIFT_CODE]:.1f} ps")
            found[f"drift_{point}_ps"] = 1e12 * (delay - table[DRIFT_CODE])
        else:
            found[f"drift_{point}_ps"] = 0.0
    if not found["drift_fast_ps"] < found["drift_slow_ps"]:
        fail(f"the clock path is {found['drift_fast_ps']:.1f} ps slower at the fast point and "
             f"{found['drift_slow_ps']:.1f} ps at the slow one")
    return found


def clock_figures(wave, schedule, vdd, factor):
    """Pad to ckd delay at each code from its last certain edge, ckd's duty cycle at the last
    code, and the flight from the driver's input to the pad. factor scales the codes' bounds."""
    def estimate(code):
        return LINE_SHARE * factor * (BOUND_BASE + code * BOUND_SLOPE)

    launched, arrived = rising_pairs(wave, schedule, vdd, estimate,
                                     factor * (BOUND_BASE + CLOCK_CODES[-1] * BOUND_SLOPE))
    try:
        changes = [first for first, _ in delay_steps.pin_changes(wave, schedule)]
    except delay_steps.StepError as error:
        fail(str(error))
    t = wave["time"]
    late = t > t[-1] - 4 * PERIOD
    pad = wave["v(padc_rx)"]
    pad_level = 0.5 * (pad[late].max() + pad[late].min())
    pad_rising = crossings(wave, "v(padc_rx)", pad_level, True)
    driver_rising = crossings(wave, "v(din_clock)", vdd / 2, True)
    falling = crossings(wave, "v(ckd)", vdd / 2, False)

    ends = changes + [t[-1]]
    starts = [LINE_START] + changes
    delays, duty, flights = {}, None, []
    for (_, code), start, end in zip(schedule, starts, ends):
        certain = ((launched - delay_steps.LEAD - delay_static.SETTLE >= start)
                   & (arrived + delay_static.CLEAR <= end))
        if not np.any(certain):
            fail(f"no certain ckd edge at code {code}; the code's delay bound is short")
        index = int(np.flatnonzero(certain)[-1])
        launch, arrival = launched[index], arrived[index]
        pad_edge = last_before(pad_rising, launch, "clock pad edge")
        if launch - pad_edge > 0.75 * PERIOD:
            fail(f"ck rose {1e12 * (launch - pad_edge):.1f} ps after the pad at code {code}")
        delays[code] = arrival - pad_edge
        if code == CLOCK_CODES[0]:
            check_settled(crossings(wave, "v(ck)", vdd / 2, True), pad_rising, launch)
        if code == CLOCK_CODES[-1]:
            for rise in arrived[certain][::-1]:
                fall = falling[falling > rise]
                if fall.size and fall[0] + delay_static.CLEAR <= end:
                    duty = (fall[0] - rise) / PERIOD
                    break
        driver_edge = last_before(driver_rising, pad_edge, "clock driver edge")
        if pad_edge - driver_edge > 0.9 * PERIOD:
            fail(f"the clock took {1e12 * (pad_edge - driver_edge):.1f} ps to the pad")
        flights.append(pad_edge - driver_edge)
    if duty is None:
        fail(f"no certain ckd pulse at code {CLOCK_CODES[-1]}")
    steps = np.diff([delays[code] for code in CLOCK_CODES])
    if np.any(steps <= 0) or np.any(steps > 0.5 * PERIOD):
        fail("the clock path's delay does not rise by less than half a period a code")
    return delays, float(duty), float(np.mean(flights))


def rising_slope(wave, name, vdd, start):
    """Mean slope of the node's rising edges after start, from 30 to 70 % of the supply, in V/s;
    the receiver copy slices ckd's edge after halving it, so its offset moves the detector's
    clock by its threshold over this slope's half."""
    low = crossings(wave, name, 0.3 * vdd, True)
    high = crossings(wave, name, 0.7 * vdd, True)
    low = low[low >= start]
    times = []
    for first in low:
        after = high[high > first]
        if after.size and after[0] - first < 0.5 * PERIOD:
            times.append(after[0] - first)
    if len(times) < 2:
        fail(f"fewer than two rising edges of {name} after {start:.4e} s")
    return 0.4 * vdd / float(np.mean(times))


def check_settled(launched, pad_rising, launch):
    """The receiver's delay from the pad to ck over the last period before launch must have
    stopped moving, because the coupling's settle would otherwise reach the clock table."""
    earlier = launched[launched < launch]
    if earlier.size == 0:
        fail("no ck edge a period before code 0's last certain one")
    delays = [edge - last_before(pad_rising, edge, "clock pad edge")
              for edge in (earlier[-1], launch)]
    if abs(delays[1] - delays[0]) > CREEP_LIMIT:
        fail(f"the clock receiver still moves {1e12 * (delays[1] - delays[0]):.2f} ps a period "
             "at code 0")


# samplers

def trim_levels(code):
    return [(code >> bit) & 1 for bit in range(5)]


def sampler_lines(name, clock, trim, ramp):
    trims = [f"trim_{name}{bit}" for bit in range(5)]
    lines = [ramp, f"rin_{name} in_{name}_src in_{name} 25",
             f"vref_{name} ref_{name}_src 0 {{vdd/4}}",
             f"rref_{name} ref_{name}_src ref_{name} 1k", f"cref_{name} ref_{name} 0 2p",
             f"x{name} in_{name} ref_{name} {clock} cal_{name} {' '.join(trims)} q_{name} "
             "vdd 0 sampler",
             f"xload_{name} 0 vdd q_{name} qn_{name} INVx2_ASAP7_75t_R", tie(f"cal_{name}", 0)]
    lines += [tie(node, level) for node, level in zip(trims, trim_levels(trim))]
    return lines


def trim_windows():
    """Each trim code's first ramp, from and to, in mV about ref."""
    return {code: (guess - half, guess + half)
            for code, guess, half in zip(TRIM_CODES, TRIM_GUESS_MV, TRIM_HALF_MV)}


def trim_lines(vdd, windows):
    """A trim sampler for each code of windows on the shared clock, its input ramping through
    the code's window, with the time of the first decision and the stop time."""
    ref = vdd / 4
    first = SAMPLER_CLOCK + SAMPLER_FIRST * PERIOD
    last = first + (SAMPLER_DECISIONS - 1) * PERIOD
    stop = last + PERIOD
    lines = [template("samplers"),
             clock_source("trim_ck", "trim_ck_src", SAMPLER_CLOCK, vdd, True),
             clock_source("aperture_ck", "aperture_ck_src", SAMPLER_CLOCK, vdd, True)]
    for code, (low, high) in windows.items():
        low, high = ref + 1e-3 * low, ref + 1e-3 * high
        ramp = source(f"in_trim{code}", f"in_trim{code}_src", [0.0, first, last, stop],
                      [low, low, high, high])
        lines += sampler_lines(f"trim{code}", "trim_ck", code, ramp)
    return lines, first, stop


def trim_vectors(codes):
    vectors = ["v(trim_ck)"]
    for code in codes:
        vectors += [f"v(in_trim{code})", f"v(ref_trim{code})", f"v(q_trim{code})"]
    return vectors


def trim_ic(names):
    return ".ic " + " ".join(f"v(ref_{name})={{vdd/4}}" for name in names)


def sampler_job(env, slope):
    """The trim samplers at their first windows and the aperture sampler."""
    vdd = env["vdd"]
    windows = trim_windows()
    body, first, stop = trim_lines(vdd, windows)

    # a rising test on even periods, a falling one on odd, each half a period long
    ramp_time = SWING / slope
    times, levels = [0.0], [0.0]
    for k in range(SAMPLER_DECISIONS):
        edge = first + EDGE / 2 + SAMPLER_CLOCK_DELAY + k * PERIOD + aperture_offset(k)
        rising = k % 2 == 0
        start, end = (0.0, SWING) if rising else (SWING, 0.0)
        times += [edge - ramp_time / 2, edge + ramp_time / 2, edge + UI - ramp_time / 2,
                  edge + UI + ramp_time / 2]
        levels += [start, end, end, start]
    times.append(stop)
    levels.append(levels[-1])
    body += sampler_lines("aperture", "aperture_ck", MIDDLE_TRIM,
                          source("in_aperture", "in_aperture_src", times, levels))
    body.append(trim_ic([f"trim{code}" for code in windows] + ["aperture"]))
    vectors = trim_vectors(windows) + ["v(aperture_ck)", "v(in_aperture)", "v(ref_aperture)",
                                       "v(q_aperture)"]
    return deck(env, "samplers", [], body, stop, vectors), windows


def trim_job(env, windows, move):
    """The trim samplers of the codes in windows alone, their ramps moved."""
    body, _, stop = trim_lines(env["vdd"], windows)
    body.append(trim_ic([f"trim{code}" for code in windows]))
    return deck(env, f"trims_{move}", [], body, stop, trim_vectors(windows))


def moved_window(window, values):
    """The next window of a ramp that did not turn: a width up where every decision was a
    zero, a width down where every one was a one, and None otherwise."""
    low, high = window
    values = np.asarray(values)
    if values.size and np.all(values == 0):
        return high, 2 * high - low
    if values.size and np.all(values == 1):
        return 2 * low - high, low
    return None


def trim_decisions(wave, vdd, codes):
    """Each code's inputs about ref at its decisions, and the decisions."""
    found = {}
    for code in codes:
        edges, values = decisions(wave, "trim_ck", f"q_trim{code}", vdd)
        difference = wave[f"v(in_trim{code})"] - wave[f"v(ref_trim{code})"]
        found[code] = spice.sample(wave["time"], difference, edges), values
    return found


def next_trims(found, windows, thresholds, moves):
    """Places the threshold of each code whose ramp turned, in thresholds, and returns the
    moved windows of the codes whose ramps did not; a code that has run out of moves, or whose
    ramp turned other than once from 0 to 1, fails as threshold() does."""
    moved = {}
    for code, (inputs, values) in found.items():
        window = moved_window(windows[code], values)
        if window is None or moves >= TRIM_MOVES:
            thresholds[code] = threshold(inputs, values)
        else:
            moved[code] = window
    return moved


def aperture_offset(k):
    """Offset of test k from the clock's edge: the rising and falling tests each walk by
    APERTURE_STEP, the falling ones half a step after the rising."""
    return APERTURE_FROM + (k // 2) * APERTURE_STEP + (k % 2) * APERTURE_STEP / 2


def decisions(wave, clock, q, vdd):
    """Rising crossings of clock from the first decision, and the sampler's decision on each,
    read three quarters of a period later.

    A test edge at the aperture leaves the latch a tiny input, and at ss with wire = 2 one such
    decision was still moving half a period after its clock edge; it had settled a quarter of
    a period later, well before the next decision."""
    edges = crossings(wave, f"v({clock})", vdd / 2, True)
    edges = edges[edges > SAMPLER_CLOCK + (SAMPLER_FIRST - 0.5) * PERIOD][:SAMPLER_DECISIONS]
    if edges.size != SAMPLER_DECISIONS:
        fail(f"{edges.size} edges of {clock} for {SAMPLER_DECISIONS} decisions")
    try:
        values = detector.logic_levels(wave["time"], wave[f"v({q})"], edges + 1.5 * UI, vdd)
    except detector.DetectorError as error:
        fail(f"{q}: {error}")
    return edges, values


def threshold(inputs, values):
    """Middle of the last input decided 0 and the first decided 1 on a rising ramp, which must
    turn exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values)
    if inputs.size < 2 or inputs.shape != values.shape or np.any(np.diff(inputs) <= 0):
        fail("a trim ramp needs two or more rising inputs, one decision each")
    if values[0] != 0 or values[-1] != 1 or np.count_nonzero(np.diff(values)) != 1:
        fail(f"the trim ramp's decisions {''.join(map(str, values))} do not turn once "
             "from 0 to 1")
    turn = int(np.argmax(values))
    return 0.5 * float(inputs[turn - 1] + inputs[turn])


def aperture_figure(wave, vdd):
    """The aperture sampler's turn from the clock's edge, the mean of its rising and falling
    tests."""
    edges, values = decisions(wave, "aperture_ck", "q_aperture", vdd)
    signal = wave["v(in_aperture)"] - wave["v(ref_aperture)"]
    tests, _ = delay_steps.crossings(wave["time"], signal, 0.0)
    offsets = np.array([tests[np.argmin(np.abs(tests - edge))] - edge for edge in edges])
    turns = []
    for way, early in ((0, 1), (1, 0)):
        try:
            middle, _ = detector.flip(offsets[way::2], values[way::2], early=early)
        except detector.DetectorError as error:
            fail(f"aperture: {error}")
        turns.append(middle)
    return float(np.mean(turns))


# detector path

def word_timing(process):
    """Gap fall, pump reset end and decision of the word_timing block at a process, from the
    ckd rise that opens the gap."""
    if process not in GAP_FALL:
        fail(f"no word timing is known for process {process}")
    return GAP_FALL[process], RESET_FALL[process], DECIDE[process]


def detector_schedule(process, words=None):
    """Gap openings (ckd rises) of the short first word and of each measured word, and the
    stop time, which leaves the last word's sign time to settle."""
    words = DETECTOR_WORDS if words is None else words
    _, _, decide = word_timing(process)
    gaps = CKD_FIRST + FIRST_GAP * PERIOD + WORD * np.arange(words + 1)
    return gaps, gaps[-1] + decide + SIGN_READ + 2 * EDGE


def detector_transitions(delay, process, word_phases=None, edges=None):
    """Source times of the data's transitions at the driver's input, levels starting low, and
    the phase of each. Transition n is aimed so that the first ckd edge after its pad crossing
    comes half a UI plus its phase later."""
    word_phases = DETECTOR_PHASES if word_phases is None else word_phases
    edges = DETECTOR_EDGES if edges is None else edges
    gap_fall, reset_fall, _ = word_timing(process)
    gaps, _ = detector_schedule(process, len(word_phases))
    sources, phases = [], []
    for word, phase in enumerate(word_phases):
        start = gaps[word] + reset_fall + TRANSITION_AFTER_RESET
        first = np.ceil((start + UI / 2 + phase * UI - gaps[word]) / UI)
        for edge in edges:
            crossing = gaps[word] + (first + edge) * UI - UI / 2 - phase * UI
            if crossing + TRANSITION_BEFORE_GAP > gaps[word + 1] + gap_fall:
                fail("the detector's transitions do not fit in a word")
            sources.append(crossing - delay)
            phases.append(phase)
    return np.array(sources), np.array(phases)


def detector_job(env, delay, bias, phases=None, edges=None):
    """The detector run; phases (one a word) and edges (ckd edges of each word's transitions)
    default to the block run's own."""
    vdd = env["vdd"]
    sources, _ = detector_transitions(delay, env["process"], phases, edges)
    words = None if phases is None else len(phases)
    _, stop = detector_schedule(env["process"], words)
    times, levels = [0.0], [0.0]
    for k, edge in enumerate(sources):
        start, end = (0.0, vdd) if k % 2 == 0 else (vdd, 0.0)
        times += [edge - EDGE / 2, edge + EDGE / 2]
        levels += [start, end]
    times.append(stop)
    levels.append(levels[-1])
    body = [delay_bench.supply(), template("detector"),
            clock_source("ckd", "ckd_src", DETECTOR_CLOCK, vdd, inverse=True),
            clock_source("ckdb", "ckdb_src", DETECTOR_CLOCK, vdd),
            source("data", "data_src", times, levels),
            f".ic v(xcp.bias)={bias['bias']:.6f} v(xcp.biasf)={bias['biasf']:.6f}"]
    body += delay_bench.loads(DETECTOR_RELEASE)
    vectors = ["v(ckd)", "v(pad_rx)", "v(ref)", "v(up)", "v(dn)", "v(vup)", "v(vdn)",
               "v(clk_sc)", "v(rst_cp)", "v(en_pd)", "v(decision)"]
    return deck(env, "detector", ["channel", "aggressor"], body, stop, vectors)


def decided_words(wave, vdd):
    """Decision times, nets and integration starts of the words that start from a normal pump
    reset; a word whose reset began before the supply came up, or lasted longer than
    RESET_LONGEST, is left out."""
    level = vdd / 2
    decided = crossings(wave, "v(clk_sc)", level, True)
    decided = decided[decided > T_RAMP]
    rises = crossings(wave, "v(rst_cp)", level, True)
    falls = crossings(wave, "v(rst_cp)", level, False)
    kept, starts = [], []
    for decision in decided:
        fall = falls[falls < decision]
        if fall.size == 0:
            continue
        rise = rises[rises < fall[-1]]
        if rise.size == 0 or rise[-1] <= T_RAMP or fall[-1] - rise[-1] > RESET_LONGEST:
            continue
        kept.append(decision)
        starts.append(fall[-1])
    kept, starts = np.array(kept), np.array(starts)
    if kept.size < DETECTOR_WORDS:
        fail(f"{kept.size} detector words start from a normal reset, not {DETECTOR_WORDS}")
    if kept[-1] + SIGN_READ > wave["time"][-1]:
        fail("the run stops before the last word's sign")
    nets = spice.sample(wave["time"], wave["v(vup)"] - wave["v(vdn)"], kept)
    return detector.Words(kept, nets, np.zeros(kept.size, dtype=int)), starts


def accepted(wave, vdd, words, starts):
    """Lateness of every accepted transition (first ckd edge of either polarity after its pad
    crossing of ref, less the crossing and half a UI), by word. A DN pulse opens for every
    accepted transition, after the last pad crossing before it; the transition and its pulse
    must lie between the word's reset and its decision, and the transition a UI clear of the
    word's enable gap."""
    level = vdd / 2
    t = wave["time"]
    signal = wave["v(pad_rx)"] - wave["v(ref)"]
    pad, _ = delay_steps.crossings(t, signal, 0.0)
    ckd = crossings(wave, "v(ckd)", level)
    opened = crossings(wave, "v(dn)", level, True)
    closed = crossings(wave, "v(dn)", level, False)
    gaps = crossings(wave, "v(en_pd)", level, False)
    lateness = []
    for begin, end in zip(starts, words.decided):
        found = []
        gap = last_before(gaps, end, "enable gap")
        inside = pad[(pad > begin - UI) & (pad < end)]
        if inside.size and inside[-1] + UI > gap:
            fail(f"the transition at {inside[-1]:.4e} s runs into the enable gap")
        for pulse in opened[(opened > begin) & (opened <= end)]:
            source = last_before(pad, pulse, "data transition")
            if not 0.2 * UI < pulse - source < 3 * UI:
                fail(f"a DN pulse opened {1e12 * (pulse - source):.1f} ps after its transition")
            if source < begin or first_after(closed, pulse, "DN pulse end") > end:
                fail(f"the transition at {source:.4e} s crosses a word's reset or decision")
            found.append(first_after(ckd, source, "ckd edge") - source - UI / 2)
        lateness.append(found)
    return lateness


def detector_figures(wave, vdd):
    """Gain (V/s of lateness a transition), the detector's own zero in s, and the polarity of
    the sign, from a fit of every word's net to its accepted transitions."""
    words, starts = decided_words(wave, vdd)
    lateness = accepted(wave, vdd, words, starts)

    # sign of each word, read after its decision
    try:
        signs = detector.logic_levels(wave["time"], wave["v(decision)"], words.decided + SIGN_READ,
                                      vdd)
    except detector.DetectorError as error:
        fail(f"sign: {error}")
    counts = np.array([len(found) for found in lateness])
    sums = np.array([sum(found) for found in lateness])
    return fit_detector(words.nets, counts, sums, signs)


def fit_detector(nets, counts, sums, signs):
    """net = gain * (sum of lateness - count * zero) over words with accepted transitions, and
    the polarity: +1 if the sign reads 1 when the net says late."""
    nets = np.asarray(nets, dtype=float)
    counts = np.asarray(counts, dtype=float)
    sums = np.asarray(sums, dtype=float)
    used = counts > 0
    if np.count_nonzero(used) < 3:
        fail(f"{np.count_nonzero(used)} words with accepted transitions, fewer than three")
    design = np.column_stack([sums[used], counts[used]])
    solution, _, rank, _ = np.linalg.lstsq(design, nets[used], rcond=None)
    if rank < 2:
        fail("the words' lateness does not vary, so the gain cannot be fitted")
    gain, intercept = solution
    if not gain > 0:
        fail("the net charge does not rise with the clock's lateness")
    zero = -intercept / gain

    # Polarity from the words whose net is clearly away from zero, a fifth of the largest.
    # At ss with wire = 2 the zero lay at -13.9 ps and the earliest word read -19.7 mV against
    # +88 mV, under the quarter that this check first asked for. Moving the phases instead
    # left ff's latest word at +12.8 mV against -115.8 mV
    signs = np.asarray(signs)
    if signs.shape != nets.shape:
        fail("not one sign for each word")
    late = nets > 0
    clear = (np.abs(nets) > CLEAR_SHARE * np.max(np.abs(nets[used]))) & used
    if not (np.any(late & clear) and np.any(~late & clear)):
        fail("the detector words are not both clearly early and clearly late")
    agree = signs[clear] == late[clear]
    if np.all(agree):
        polarity = 1
    elif not np.any(agree):
        polarity = -1
    else:
        fail("the sign does not follow the net charge")
    residual = nets[used] - design @ solution
    return gain, zero, polarity, float(np.max(np.abs(residual)))


# all runs

def run(folder):
    """Makes the block runs in folder, writes the parameter files there and returns the
    headline figures with the CPU seconds of every ngspice process."""
    env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    try:
        netlist = Path(env["netlist"]).read_text()
    except OSError as error:
        fail(f"{env['netlist']}: {error.strerror}")
    before = delay_bench.cpu_seconds()

    found, schedules, levels, seeds, kicks = {}, {}, {}, {}, {}
    thresholds, windows = {}, {}
    drifts = drift_points(env)

    # each front end run is followed by its kick runs, and then by the run that it seeds
    def seeded(point):
        state, corrections = seeds[point]
        if point != "corner":
            return [drift_job(env, netlist, point, state, corrections)]
        if "channel" not in found or "clock" in schedules:
            return []
        clock, schedules["clock"] = clock_job(env, netlist, found["channel"]["delay"], state,
                                              corrections)
        return [clock]

    def then(name, waves):
        wave = waves[name][0]
        jobs = []
        if name.startswith("front_"):
            point = name[len("front_"):]
            levels[point] = front_level(wave, point_supply(env, point)[0])
            seeds[point] = read_state(folder / f"{name}.state"), {}
            kicks[point] = []
            return [kick_job(env, point, seeds[point][0], {}, 1)]
        if name.startswith("kick_"):
            point, index = name[len("kick_"):].rsplit("_", 1)
            state, corrections = seeds[point]
            kicks[point].append((corrections.get(KICK_NODE, 0.0), kick(wave, levels[point])))
            seeds[point] = state, {KICK_NODE: next_correction(kicks[point])}
            if int(index) < KICKS:
                return [kick_job(env, point, *seeds[point], int(index) + 1)]
            found[f"seed_{point}"] = True
            return seeded(point)
        if name == "channel":
            found["channel"] = channel_figures(wave, vdd)
            check_pulse(found["channel"]["pulse"], found["channel"]["crosstalk"])
            job, windows["samplers"] = sampler_job(env, found["channel"]["slope"])
            jobs = [job]
            if "seed_corner" in found:
                jobs += seeded("corner")
        elif name == "samplers" or name.startswith("trims_"):
            moves = 0 if name == "samplers" else int(name[len("trims_"):])
            ramps = windows[name]
            moved = next_trims(trim_decisions(wave, vdd, ramps), ramps, thresholds, moves)
            if not moved:
                return []
            windows[f"trims_{moves + 1}"] = moved
            return [trim_job(env, moved, moves + 1)]
        elif name == "bias":
            found["bias"] = bias_levels(wave)
        else:
            return []
        if "channel" in found and "bias" in found and "detector" not in schedules:
            schedules["detector"] = True
            jobs.append(detector_job(env, found["channel"]["delay"], found["bias"]))
        return jobs

    jobs = ([front_job(env, point) for point in ["corner"] + drifts]
            + [channel_job(env), bias_job(env), supply_job(env)])
    try:
        waves = delay_bench.run_jobs(folder, jobs, then, parallel=PARALLEL,
                                     failures=(spice.BenchError,))
    except delay_bench.RunError as error:
        fail(str(error))
    cpu = delay_bench.cpu_seconds() - before

    channel = found["channel"]
    delays, duty, flight = clock_figures(waves["clock"][0], schedules["clock"], vdd,
                                         bound_factor(env))
    drift = drift_figures({point: drift_delay(waves[f"drift_{point}"][0], DRIFT_POINTS[point][0],
                                              drift_bound(env, point),
                                              DRIFT_EXPECTED[point] * delays[DRIFT_CODE])
                           for point in drifts}, delays, drifts)
    trims = {code: thresholds[code] for code in TRIM_CODES}
    aperture = aperture_figure(waves["samplers"][0], vdd)
    gain, zero, polarity, residual = detector_figures(waves["detector"][0], vdd)
    wave = waves["supply"][0]
    ripple_pp, ripple_hz = ripple(wave["time"], wave["v(vdd_die)"],
                                  SUPPLY_START + SUPPLY_SETTLE, 127 * UI)

    model = {"vdd_mv": 1e3 * vdd, "ui_ps": 1e12 * UI, "vref_mv": 1e3 * channel["ref"],
             "baseline_mv": 1e3 * channel["baseline"], "pulse_dt_ps": 1e12 * SAMPLE_STEP,
             "pulse_t0_ps": 0.0, "pulse_n": SAMPLES, "xtalk_n": SAMPLES,
             "flight_ps": 1e12 * flight}
    model |= {f"clock_ps_c{code}": 1e12 * delay for code, delay in delays.items()}
    model["ckd_duty_pct"] = 100 * duty
    clock = waves["clock"][0]
    model["ckd_slope_mv_per_ps"] = 1e-9 * rising_slope(clock, "v(ckd)", vdd,
                                                       clock["time"][-1] - 4 * PERIOD)
    model |= drift
    model |= {f"trim_mv_c{code}": 1e3 * value for code, value in trims.items()}
    model |= {"aperture_ps": 1e12 * aperture, "det_gain_mv_per_ps": 1e-9 * gain,
              "det_offset_ps": 1e12 * zero, "det_comp_offset_mv": 0.0,
              "det_polarity": polarity, "ripple_mv_pp": 1e3 * ripple_pp,
              "ripple_mhz": 1e-6 * ripple_hz}
    model_params.write(folder, model, 1e3 * channel["pulse"], 1e3 * channel["crosstalk"])

    crosstalk = channel["crosstalk"]
    return {"cpu_s": cpu, "pulse_peak_mv": float(1e3 * np.max(channel["pulse"])),
            "xtalk_peak_mv": float(1e3 * crosstalk[np.argmax(np.abs(crosstalk))]),
            "flight_ps": model["flight_ps"], "clock_ps_c0": model["clock_ps_c0"],
            "clock_ps_c47": model["clock_ps_c47"], "clock_ps_c94": model["clock_ps_c94"],
            "ckd_duty_pct": model["ckd_duty_pct"],
            "ckd_slope_mv_per_ps": model["ckd_slope_mv_per_ps"],
            "drift_fast_ps": model["drift_fast_ps"],
            "drift_slow_ps": model["drift_slow_ps"],
            "trim_step_mv": (model["trim_mv_c31"] - model["trim_mv_c0"]) / 31,
            "aperture_ps": model["aperture_ps"],
            "det_gain_mv_per_ps": model["det_gain_mv_per_ps"],
            "det_offset_ps": model["det_offset_ps"], "det_polarity": polarity,
            "det_fit_residual_mv": 1e3 * residual,
            "ripple_mv_pp": model["ripple_mv_pp"], "ripple_mhz": model["ripple_mhz"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m golane.block_runs FOLDER")
    try:
        figures = run(argv[0])
    except spice.BenchError as error:
        sys.exit(f"block_runs: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
