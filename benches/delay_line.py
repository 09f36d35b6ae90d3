#!/usr/bin/env python3
"""Delay-line bench: the code table, code steps on a running clock, and the clock path's drift.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner.
"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import delay_drift, delay_steps, delay_table, spice  # noqa: E402

LAST = delay_table.CODES - 1

PERIOD = 1 / 6e9
UI = PERIOD / 2
EDGE = 20e-12
CLOCK_START = 300e-12
START_PERIODS = 5

# the pins are placed to settle this long before the ck edge at the line's input, 5 ps
# beyond the flight window's lead, so that the edge launched there saw only the new code
PIN_LEAD = delay_steps.LEAD + 5e-12

# a code is held for whole periods past its delay bound, this margin and one more period, so
# that two edges launched by rising ck and one or two by falling ck are certain. the old
# line lost the first edge after a change to a coarse group, and with it the code's only
# certain edge
HOLD_MARGIN = 40e-12

# the delay bound at a code is this factor times the straight line between the pre-run's
# delays at codes 0 and LAST; a hold that turns out short leaves a code without a certain
# edge, which fails the bench
BOUND = 1.1
DOWN_HOLD = 1.3 * PERIOD

# the up steps run as two processes, from code 0 and from this code
HALF = 47

# drift: codes, supply and temperature points, and the clock at the pad
DRIFT_CODES = (0, 47, LAST)
DRIFT_POINTS = ((0.735, 0), (0.665, 0), (0.735, 105), (0.665, 105))
DRIFT_BOUND = 1.3
# the operating point of the line did not converge at 0 C, nor at code 63 at tt, so every
# run starts from zero with the supply ramped before the clock starts. in the drift runs
# the clock receiver's coupling settles before any code is measured
SUPPLY_RAMP = 100e-12
DRIFT_SETTLE = 2.0e-9
PAD_EDGE = 25e-12
PAD_SWING = 0.35

# pins of the thermometer, each from a flop of the code register through about its output
# resistance
UNITS = LAST
PIN_RESISTANCE = "1k"

SOLVER = ".options method=trap reltol=5e-4 minbreak=0.1p rshunt=1e9 klu"
MAX_STEP = 2e-12
FAILURE_MARKS = spice.FAILURE_MARKS
RUN_END = "delay_line: transient ends"
SWEEP_VECTORS = ["v(ck)", "v(ckd)", "v(ckdb)", "code"]


def corner():
    try:
        return spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST", "WIRE"])
    except spice.BenchError as error:
        sys.exit(f"delay_line: {error}")


def fail(message):
    sys.exit(f"delay_line: {message}")


# stimuli

def _pwl(schedule, vdd, t_end, unit):
    """PWL text of a pin that is high at every code from unit, stepping with EDGE edges."""
    points = [(0.0, vdd * (schedule[0][1] >= unit))]
    for time, code in schedule[1:]:
        level = vdd * (code >= unit)
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    points.append((t_end + 1e-9, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def pins(schedule, vdd, t_end):
    """Thermometer pins from the code register's flops, each behind its output resistance."""
    lines = []
    for unit in range(1, UNITS + 1):
        lines += [f"vu{unit} u{unit}_src 0 pwl({_pwl(schedule, vdd, t_end, unit)})",
                  f"ru{unit} u{unit}_src u{unit} {PIN_RESISTANCE}"]
    return lines


def group_pins(schedule, vdd, t_end):
    """Pins that move together in a schedule share a kit buffer on the line's own supply, so
    that their level follows the supply in the drift runs."""
    codes = sorted({code for _, code in schedule})
    lines = []
    for low, high in zip([0] + codes, codes):
        if high == low:
            continue
        name = f"g{high}"
        lines += [f"v{name} {name}_src 0 pwl({_pwl(schedule, vdd, t_end, high)})",
                  f"r{name} {name}_src {name}_in 100",
                  f"x{name} 0 vdd {name}_in {name} BUFx2_ASAP7_75t_R"]
        lines += [f"ru{unit} {name} u{unit} {PIN_RESISTANCE}" for unit in range(low + 1, high + 1)]
    lines += [f"ru{unit} 0 u{unit} {PIN_RESISTANCE}" for unit in range(codes[-1] + 1, UNITS + 1)]
    return lines


def code_vector(vdd):
    """Control lines that set the pins' count, code = sum of the pins over the supply."""
    sums = []
    for start in range(1, UNITS + 1, 16):
        terms = "+".join(f"v(u{unit})" for unit in range(start, min(start + 16, UNITS + 1)))
        sums.append(f"let usum{start} = {terms}")
    total = "+".join(f"usum{start}" for start in range(1, UNITS + 1, 16))
    return sums + [f"let code = ({total})/{vdd:.6f}"]


def pad_clock(t_end):
    """Source for 350 mV at the pad over 50 ohm, from the mean level, so that the coupling
    capacitor charges to its running level in the supply ramp."""
    high = 2 * PAD_SWING
    points = [(0.0, high / 2), (CLOCK_START, high / 2), (CLOCK_START + PAD_EDGE / 2, 0.0)]
    rise = CLOCK_START + PERIOD / 2
    while rise < t_end + PERIOD:
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + PAD_EDGE, high), (fall, high), (fall + PAD_EDGE, 0.0)]
        rise += PERIOD
    return "vpadsrc padsrc 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


LOADS = [
    "* rx_divider out of reset after start-up, and two INVx8 for the samplers, deserializers",
    "* and receiver copy, about 10 fF on each output",
    f"vrst rstsrc 0 pwl(0 {{vdd}} {CLOCK_START + 2 * PERIOD:.6e} {{vdd}} "
    f"{CLOCK_START + 2 * PERIOD + EDGE:.6e} 0)",
    "rrst rstsrc rst_in 100",
    "xrst 0 vdd rst_in rst BUFx2_ASAP7_75t_R",
    "xdivider ckd ckdb rst ck3 ck3b ck1g5 vdd 0 rx_divider",
    "xload1 0 vdd ckd ckdl1 INVx8_ASAP7_75t_R",
    "xload2 0 vdd ckd ckdl2 INVx8_ASAP7_75t_R",
    "xloadb1 0 vdd ckdb ckdbl1 INVx8_ASAP7_75t_R",
    "xloadb2 0 vdd ckdb ckdbl2 INVx8_ASAP7_75t_R",
    "cwrst rst 0 {0.15f*wire}",
    "cwckdl1 ckdl1 0 {0.15f*wire}",
    "cwckdl2 ckdl2 0 {0.15f*wire}",
    "cwckdbl1 ckdbl1 0 {0.15f*wire}",
    "cwckdbl2 ckdbl2 0 {0.15f*wire}",
]

LINE = "xdut ck ckb " + " ".join(f"u{unit}" for unit in range(1, UNITS + 1)) + " ckd ckdb vdd 0 delay_line"


def sweep_deck(env, name, schedule, t_end):
    clock = [
        f"vclk clks 0 pulse({{vdd}} 0 {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"vclkb clkbs 0 pulse(0 {{vdd}} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rclk clks clki 100",
        "rclkb clkbs clkbi 100",
        "xclk 0 vdd clki ck INVx2_ASAP7_75t_R",
        "xclkb 0 vdd clkbi ckb INVx2_ASAP7_75t_R",
        "cwck ck 0 {0.15f*wire}",
        "cwckb ckb 0 {0.15f*wire}",
    ]
    body = ([f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})"] + clock
            + pins(schedule, float(env["vdd"]), t_end) + [LINE] + LOADS)
    return deck(env, f"delay line at {env['corner']}, {name}", body, t_end,
                [([], f"{name}.dat", SWEEP_VECTORS, float(env["vdd"]))], "uic")


def drift_deck(env, schedule, t_end):
    body = [
        f".include {ROOT / 'benches/lib/clock_fanout.sp'}",
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        pad_clock(t_end),
        "rpadsrc padsrc pad 50",
        "xpad pad vdd 0 pad",
        "xterm pad vdd 0 rx_termination",
        "xrx pad ck ckb vdd 0 clock_receiver",
        "xfan ck ckb vdd 0 clock_fanout",
        LINE,
    ] + group_pins(schedule, float(env["vdd"]), t_end) + LOADS
    runs = [([f"alter @vsupply[pwl] = [ 0 0 {SUPPLY_RAMP} {vdd} ]", f"option temp={temp}"],
             f"{drift_name(vdd, temp)}.dat", SWEEP_VECTORS + ["v(pad)"], vdd)
            for vdd, temp in DRIFT_POINTS]
    return deck(env, f"clock path drift at {env['corner']}", body, t_end, runs, "uic")


def drift_name(vdd, temp):
    return f"drift_{1000 * vdd:.0f}mv_{temp}c"


def deck(env, title, body, t_end, runs, start=""):
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, (setup, file, vectors, vdd) in enumerate(runs):
        if index:
            control.append("destroy all")
        control += setup + ["run", f"echo {RUN_END}"] + code_vector(vdd)
        control.append(f"wrdata {file} " + " ".join(vectors))
    return "\n".join(
        [f"* golane {title}", f".include {env['header']}", f".include {env['netlist']}"]
        + body + [SOLVER, f".tran 1p {t_end:.9e} 0 {MAX_STEP:.1e} {start}".rstrip()]
        + control + ["quit", ".endc", ".end", ""])


# runs

def start(folder, name, text):
    try:
        return spice.start_run(folder, name, text)
    except spice.BenchError as error:
        sys.exit(f"delay_line: {error}")


class RunError(Exception):
    pass


def finish(folder, name, process, files, t_end):
    """Waveforms of one ngspice process; any error mark in its log or a short waveform
    fails it. Singular matrices that gmin stepping resolves in an operating point are left
    out, and any in a transient fails it."""
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    transients = [part.split(RUN_END, 1)[0] for part in log.split("Doing analysis at TEMP")[1:]]
    marks = [mark for mark in FAILURE_MARKS
             if (mark in log and mark != "singular matrix") or any(mark in t for t in transients)]
    runs = log.count("Doing analysis at TEMP")
    if code != 0 or marks or runs != len(files):
        raise RunError(f"{name} failed (exit {code}, {runs} of {len(files)} runs; "
                       f"{', '.join(marks) or 'no mark'}), see {folder / name}.log")
    waves = []
    for file in files:
        try:
            wave = spice.read_wrdata(folder / file)
        except (OSError, ValueError) as error:
            raise RunError(str(error)) from None
        if wave["time"][-1] < t_end * (1 - 1e-6):
            raise RunError(f"{file} stops at {wave['time'][-1]:.4e} s of {t_end:.4e} s")
        waves.append(wave)
    return waves


def run_jobs(folder, jobs, then):
    """Runs ngspice jobs (name, deck, files, stop time) in order, two processes at a time,
    and returns their waveforms by name. then(name, waves) gives the jobs that a judged job
    makes possible. A failed job stops the others."""
    pending, running, waves = list(jobs), {}, {}
    while pending or running:
        while pending and len(running) < 2:
            name, text, files, t_end = pending.pop(0)
            running[name] = (start(folder, name, text), files, t_end)
        done = [name for name, (process, _, _) in running.items() if process.poll() is not None]
        if not done:
            time.sleep(0.5)
            continue
        process, files, t_end = running.pop(done[0])
        try:
            waves[done[0]] = finish(folder, done[0], process, files, t_end)
            pending += then(done[0], waves)
        except (RunError, delay_steps.StepError) as error:
            for other, _, _ in running.values():
                other.kill()
                other.wait()
            fail(str(error))
    return waves


# schedules

class Clock:
    """Source time of a pin change whose pins settle PIN_LEAD before rising ck edge k at
    the line's input, from the lags seen in the pre-run."""

    def __init__(self, ck_lag=0.0, pin_lag=EDGE):
        self.ck_lag = ck_lag
        self.pin_lag = pin_lag

    def edge(self, k):
        return CLOCK_START + k * PERIOD + self.ck_lag

    def change(self, k):
        return self.edge(k) - PIN_LEAD - self.pin_lag


def bounds_of(delay0, delay_last, factor):
    return [factor * (delay0 + code * (delay_last - delay0) / LAST) for code in range(LAST + 1)]


def hold_periods(bound):
    periods = 1
    while periods * PERIOD <= bound + HOLD_MARGIN + PERIOD:
        periods += 1
    return periods


# every run stops a quarter period clear of a clock edge, because a source breakpoint at the
# stop time aborted the run

def bound_schedule(clock):
    # the code climbs to the last in quarters a period apart, because one jump squeezed the
    # pulses in flight until they vanished at ss with doubled wire loads. the last code is
    # held for 6 periods, which is enough for a delay up to about 950 ps
    schedule = [(0.0, 0)] + [(clock.change(START_PERIODS + k), round(LAST * (k + 1) / 4))
                             for k in range(4)]
    return schedule, clock.edge(START_PERIODS + 9) + PERIOD / 4, 6 * PERIOD


def up_schedule(clock, bounds, first, last):
    schedule = [(0.0, first)]
    k = START_PERIODS
    for code in range(first + 1, last + 1):
        schedule.append((clock.change(k), code))
        k += hold_periods(bounds[code])
    return schedule, clock.edge(k) + PERIOD / 4, bounds[last] + PERIOD


def down_schedule(clock, bounds):
    schedule = [(0.0, LAST)]
    time = clock.change(START_PERIODS)
    for code in range(LAST - 1, -1, -1):
        schedule.append((time, code))
        time += DOWN_HOLD
    t_end = time - DOWN_HOLD + hold_periods(bounds[0]) * PERIOD + bounds[LAST] + PERIOD
    return schedule, t_end, bounds[LAST] + PERIOD


def drift_schedule(clock, bounds):
    schedule = [(0.0, DRIFT_CODES[0])]
    k = round(DRIFT_SETTLE / PERIOD)
    for before, code in zip(DRIFT_CODES, DRIFT_CODES[1:]):
        k += hold_periods(bounds[before])
        schedule.append((clock.change(k), code))
    k += hold_periods(bounds[DRIFT_CODES[-1]])
    return schedule, clock.edge(k) + bounds[LAST] + PERIOD / 4, bounds[LAST] + PERIOD


def write_schedule(folder, name, schedule):
    (folder / f"{name}.schedule").write_text("".join(f"{t:.6e} {c}\n" for t, c in schedule))


# analysis

def calibrate(wave, schedule, vdd, flight):
    """Delays at codes 0 and LAST, and the lags of ck and the pins behind their sources."""
    # the jump to the last code squeezes the pulses in flight at ss, so the pre-run pairs
    # every crossing by count, runts included
    records, _, _ = delay_steps.edges(wave, schedule, vdd, PERIOD, CLOCK_START, flight,
                                      keep_runts=True)
    delays = delay_steps.table(records)
    t = wave["time"]
    times, directions, _ = delay_steps.runts(t, wave["v(ck)"], vdd, PERIOD, 0.0)
    rising = times[(directions > 0) & (times > CLOCK_START)]
    ck_lag = float(sum(time - CLOCK_START - k * PERIOD for k, time in enumerate(rising[:4])) / 4)
    changes = delay_steps.pin_changes(wave, schedule)
    pin_lag = max(last - time for (time, _), (_, last) in zip(schedule[1:], changes))
    if (0, "ckd", 1) not in delays or (LAST, "ckd", 1) not in delays:
        raise delay_steps.StepError(f"the pre-run has no certain ckd edge at code 0 or {LAST}")
    return delays[(0, "ckd", 1)], delays[(LAST, "ckd", 1)], ck_lag, pin_lag


def steps(wave, schedule, vdd, flight, delay0, delay_last):
    """Edges after the start code's settle, paired by window around the straight line
    between the pre-run's delays, so that a lost edge does not shift every later one."""
    return delay_steps.edges(wave, schedule, vdd, PERIOD, CLOCK_START + 2 * PERIOD, flight,
                             lambda code: delay0 + code * (delay_last - delay0) / LAST)


def main():
    env = corner()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # the pre-run at codes 0 and LAST beside the down steps, which need only a wide bound,
    # then the up steps in two halves and the drift runs, which take their holds from it
    # with doubled wire loads only the table is asked for (range and step), so the steps
    # down and the drift runs, which cost more than half of the bench, are left out there and
    # their figures are not printed
    full = float(env["wire"]) == 1
    guess = Clock()
    wide = [DRIFT_BOUND * (400e-12 + code * 3e-12) for code in range(LAST + 1)]
    plans = {"bound": bound_schedule(guess)}
    if full:
        plans["down"] = down_schedule(guess, wide)
    found = {}

    def sweep_job(name):
        schedule, t_end, _ = plans[name]
        write_schedule(folder, name, schedule)
        return name, sweep_deck(env, name, schedule, t_end), [f"{name}.dat"], t_end

    def then(name, waves):
        if name != "bound":
            return []
        schedule, _, flight = plans["bound"]
        found["delays"] = calibrate(waves["bound"][0], schedule, vdd, flight)
        delay0, delay_last, ck_lag, pin_lag = found["delays"]
        clock = Clock(ck_lag, pin_lag)
        bounds = bounds_of(delay0, delay_last, BOUND)
        plans["up_high"] = up_schedule(clock, bounds, HALF, LAST)
        plans["up_low"] = up_schedule(clock, bounds, 0, HALF)
        if not full:
            return [sweep_job("up_high"), sweep_job("up_low")]
        plans["drift"] = drift_schedule(clock, bounds_of(delay0, delay_last, DRIFT_BOUND))
        schedule, t_end, _ = plans["drift"]
        write_schedule(folder, "drift", schedule)
        files = [f"{drift_name(*point)}.dat" for point in DRIFT_POINTS]
        return [sweep_job("up_high"), sweep_job("up_low"),
                ("drift", drift_deck(env, schedule, t_end), files, t_end)]

    waves = run_jobs(folder, [sweep_job(name) for name in ("bound", "down") if name in plans],
                     then)
    delay0, delay_last = found["delays"][:2]
    try:
        records, runts, unpaired = {}, 0, []
        for name in ("up_low", "up_high", "down")[:3 if full else 2]:
            schedule, _, flight = plans[name]
            found_records, found_runts, found_unpaired = steps(
                waves[name][0], schedule, vdd, flight, delay0, delay_last)
            records[name] = found_records
            runts += found_runts
            unpaired += found_unpaired
        # code HALF ends the lower half and starts the upper one; the lower half's is used
        delays = delay_steps.table(records["up_high"])
        delays |= delay_steps.table(records["up_low"])
        table = [1e12 * d for d in delay_steps.delay_list(delays)]
        wrong = sum((delay_steps.misplaced(found_records, delays)
                     for found_records in records.values()), [])
    except delay_steps.StepError as error:
        fail(str(error))
    (folder / delay_table.NAME).write_text("".join(f"{c} {d:.4f}\n" for c, d in enumerate(table)))
    # a lost edge, or one no launch explains, is misplaced too, and has no excess of its own
    (folder / "misplaced.txt").write_text("".join(
        f"{r.signal} launch {r.direction:+d} at {1e9 * r.launch:.4f} ns, codes {r.codes}, "
        f"delay {1e12 * r.delay:.2f} ps, {1e12 * excess:.2f} ps beyond one step\n"
        for r, excess in wrong) + "".join(
        f"{signal} launch {direction:+d}, unpaired edge at {1e9 * time:.4f} ns\n"
        for signal, direction, time in unpaired))

    if not full:
        report_table(table, cpu_since(before))
        return

    # drift of the clock path from the pad
    drift_start = CLOCK_START + DRIFT_SETTLE - PERIOD
    try:
        paths = delay_drift.path_delays(waves["drift"], [point[0] for point in DRIFT_POINTS],
                                        plans["drift"][0], DRIFT_CODES, table, PERIOD,
                                        drift_start, plans["drift"][2])
        drift = delay_drift.drift_at_lock(paths, DRIFT_CODES, table, UI)
    except delay_drift.DriftError as error:
        fail(str(error))
    cpu = cpu_since(before)

    # figures
    range_ps = report_table(table)
    print(f"glitches = {len(wrong) + len(unpaired) + runts}")
    print(f"glitches_misplaced = {len(wrong) + len(unpaired)}")
    print(f"glitches_unpaired = {len(unpaired)}")
    print(f"glitches_runts = {runts}")
    print(f"worst_step_error_ps = {max([0.0] + [1e12 * e for _, e in wrong]):.2f}")
    print(f"edges_checked = {sum(len(found_records) for found_records in records.values())}")
    for code, spread in zip(DRIFT_CODES, paths.spread_ps):
        print(f"drift_code{code}_ps = {spread:.2f}")
    print(f"lock_code = {drift.lock_code:.1f}")
    print(f"drift_ps = {drift.drift_ps:.2f}")
    print(f"headroom_ps = {range_ps - 1e12 * UI - 2 * drift.drift_ps:.2f}")
    print(f"cpu_s = {cpu:.1f}")


def cpu_since(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def report_table(table, cpu=None):
    """Prints the table's figures (range, largest step, reversals, both ends) and its range."""
    if delay_table.main(["delay_table", str(Path(os.environ["SIGNOFF_DIR"]) / delay_table.NAME)]) != 0:
        fail("the table could not be read back")
    print(f"delay_code0_ps = {table[0]:.2f}")
    print(f"delay_code{LAST}_ps = {table[LAST]:.2f}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    return table[-1] - table[0]


if __name__ == "__main__":
    main()
