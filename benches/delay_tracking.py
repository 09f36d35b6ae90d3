#!/usr/bin/env python3
"""Tracking bench: code steps on a running clock, and the clock path's drift and headroom.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import delay_bench, delay_drift, delay_steps  # noqa: E402
from golane.delay_bench import EDGE, LAST, PERIOD  # noqa: E402
from golane.delay_schedule import (CLOCK_START, DRIFT_CODES, DRIFT_SETTLE,  # noqa: E402
                                   START_PERIODS, Clock, ScheduleError, bound_schedule,
                                   bounds_of, down_pieces, drift_schedule, first_count,
                                   release_time, up_pieces)

UI = PERIOD / 2

# rx_divider leaves reset after two periods of clock
RELEASE = CLOCK_START + 2 * PERIOD

# the delay bound at a code is this factor times the straight line between the pre-run's
# delays at codes 0 and LAST; a hold that turns out short leaves a code without a certain
# edge, which fails the bench
BOUND = 1.1

# the up steps are two sweeps, from code 0 and from this code, each cut into shorter runs
HALF = 47

# drift: supply and temperature points, and the clock at the pad
DRIFT_POINTS = ((0.735, 0), (0.665, 0), (0.735, 105), (0.665, 105))

# runs at once at most; a second one starts only on an idle core
PARALLEL = 8
DRIFT_BOUND = 1.3
PAD_EDGE = 25e-12
PAD_SWING = 0.35

# rails of pins that move together are named drive and their first unit
RAIL_PREFIX = "drive"


def fail(message):
    sys.exit(f"delay_tracking: {message}")


# stimuli

def group_pins(schedule, rails, vdd, t_end):
    """Pins that move together in a schedule share a kit buffer on the line's own supply, so
    that their level follows the supply in the drift runs."""
    lines, nodes = [], {}
    for rail, units in rails.items():
        if rail == delay_bench.LOW:
            nodes[rail] = "0"
            continue
        name = f"g{units[-1]}"
        points = delay_bench.pin_pwl(schedule, vdd, t_end, units[0])
        lines += [f"v{name} {name}_src 0 pwl({delay_bench.points_text(points)})",
                  f"r{name} {name}_src {name}_in 100",
                  f"x{name} 0 vdd {name}_in {name} BUFx2_ASAP7_75t_R"]
        nodes[rail] = name
    return lines, nodes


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
    return f"vpadsrc padsrc 0 pwl({delay_bench.points_text(points)})"


def sweep_job(env, netlist, name, schedule, t_end, release=RELEASE,
              vectors=delay_bench.VECTORS):
    clock = delay_bench.clock_inputs(
        f"vclk clks 0 pulse({{vdd}} 0 {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"vclkb clkbs 0 pulse(0 {{vdd}} {CLOCK_START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})")
    vdd = float(env["vdd"])
    rails = delay_bench.pin_rails(schedule, RAIL_PREFIX)
    sources, nodes = delay_bench.rail_sources(schedule, rails, vdd, t_end)
    line, pins = delay_bench.merged_dut(netlist, schedule, rails, nodes)
    body = [delay_bench.supply()] + clock + sources + line + delay_bench.loads(release)
    text = delay_bench.deck(env, f"delay line at {env['corner']}, {name}", body, t_end,
                            [([], f"{name}.dat", vectors, vdd)], pins)
    delay_bench.write_schedule(env["dir"], name, schedule)
    return name, text, [f"{name}.dat"], t_end


def drift_jobs(env, netlist, schedule, t_end):
    """One run a supply and temperature point, each its own process, so that the points run
    side by side where cores are idle."""
    rails = delay_bench.pin_rails(schedule, RAIL_PREFIX)
    buffers, nodes = group_pins(schedule, rails, float(env["vdd"]), t_end)
    line, pins = delay_bench.merged_dut(netlist, schedule, rails, nodes)
    body = [
        f".include {ROOT / 'benches/lib/clock_fanout.sp'}",
        delay_bench.supply(),
        pad_clock(t_end),
        "rpadsrc padsrc pad 50",
        "xpad pad vdd 0 pad",
        "xterm pad vdd 0 rx_termination",
        "xrx pad ck ckb vdd 0 clock_receiver",
        "xfan ck ckb vdd 0 clock_fanout",
    ] + line + buffers + delay_bench.loads(RELEASE)
    delay_bench.write_schedule(env["dir"], "drift", schedule)
    jobs = []
    for vdd, temp in DRIFT_POINTS:
        name = drift_name(vdd, temp)
        run = ([f"alter @vsupply[pwl] = [ 0 0 {delay_bench.SUPPLY_RAMP} {vdd} ]",
                f"option temp={temp}"], f"{name}.dat", delay_bench.VECTORS + ["v(pad)"], vdd)
        text = delay_bench.deck(env, f"clock path drift at {env['corner']}, {vdd} V, {temp} C",
                                body, t_end, [run], pins)
        jobs.append((name, text, [f"{name}.dat"], t_end))
    return jobs


def drift_name(vdd, temp):
    return f"drift_{1000 * vdd:.0f}mv_{temp}c"


# analysis

def calibrate(wave, schedule, vdd, flight):
    """Delays at codes 0 and LAST, and the lags of ck and the pins behind their sources."""
    # the jump to the last code squeezes the pulses in flight at ss, so the pre-run pairs
    # every crossing by count, runts included
    records, _, _ = delay_steps.edges(wave, schedule, vdd, PERIOD, CLOCK_START, flight,
                                      keep_runts=True)
    delays = delay_steps.table(records)
    times, directions, _ = delay_steps.runts(wave["time"], wave["v(ck)"], vdd, PERIOD, 0.0)
    lags = []
    for sense, first in ((+1, CLOCK_START), (-1, CLOCK_START + PERIOD / 2)):
        found = times[(directions == sense) & (times > CLOCK_START)][:4]
        lags.append(float(sum(time - first - k * PERIOD for k, time in enumerate(found)) / 4))
    changes = delay_steps.pin_changes(wave, schedule)
    pin_lag = max(last - time for (time, _), (_, last) in zip(schedule[1:], changes))
    if (0, "ckd", 1) not in delays or (LAST, "ckd", 1) not in delays:
        raise delay_steps.StepError(f"the pre-run has no certain ckd edge at code 0 or {LAST}")
    return delays[(0, "ckd", 1)], delays[(LAST, "ckd", 1)], Clock(*lags, pin_lag)


def steps(wave, schedule, vdd, flight, delay0, delay_last):
    """Edges after the start code's settle, paired by window around the straight line
    between the pre-run's delays, so that a lost edge does not shift every later one."""
    return delay_steps.edges(wave, schedule, vdd, PERIOD, CLOCK_START + 2 * PERIOD, flight,
                             lambda code: delay0 + code * (delay_last - delay0) / LAST)


def measure(env):
    """Runs the pre-run and the divider's start at code HALF, then the steps down and up and
    the drift points, and returns the plans, the names of the runs of each sweep up in code
    order, and the waveforms."""
    vdd = float(env["vdd"])
    netlist = delay_bench.read_netlist(env)
    guess = Clock()
    plans = {"bound": bound_schedule(guess),
             "count": ([(0.0, HALF)], guess.edge(2 * START_PERIODS) + PERIOD / 4, PERIOD)}
    ups, releases, found = ([], []), {}, {}

    def job(name):
        schedule, t_end, _ = plans[name]
        if name in ("bound", "count"):
            return sweep_job(env, netlist, name, schedule, t_end,
                             vectors=delay_bench.VECTORS + ["v(ck3)"])
        return sweep_job(env, netlist, name, schedule, t_end, releases.get(name, RELEASE))

    # every run takes its holds from the pre-run. the runs up take their divider's start from
    # the pre-run, which starts as the sweep from code 0, and from the count run, which starts
    # as the sweep from HALF
    def then(name, waves):
        if name not in ("bound", "count") or not {"bound", "count"} <= set(waves):
            return []
        schedule, _, flight = plans["bound"]
        delay0, delay_last, clock = calibrate(waves["bound"][0], schedule, vdd, flight)
        found["delays"] = delay0, delay_last

        def line(code):
            return delay0 + code * (delay_last - delay0) / LAST

        counted = [first_count(waves["bound"][0], clock, delay0, RELEASE, vdd),
                   first_count(waves["count"][0], clock, line(HALF), RELEASE, vdd)]
        bounds = bounds_of(delay0, delay_last, BOUND)
        for names, (first, last), start in zip(ups, ((0, HALF), (HALF, LAST)), counted):
            for low, high, plan, count in up_pieces(clock, bounds, first, last, start):
                names.append(f"up_{low}_{high}")
                plans[names[-1]] = plan
                releases[names[-1]] = release_time(clock, count, line(low))
        for first, last, plan in down_pieces(clock, bounds):
            plans[f"down_{first}_{last}"] = plan
        plans["drift"] = drift_schedule(clock, bounds_of(delay0, delay_last, DRIFT_BOUND))
        sweeps = [name for name in plans if name.startswith(("up_", "down_"))]
        return ([job(name) for name in sorted(sweeps, key=lambda name: -plans[name][1])]
                + drift_jobs(env, netlist, *plans["drift"][:2]))

    waves = delay_bench.run_jobs(env["dir"], [job("bound"), job("count")], then,
                                 parallel=PARALLEL,
                                 failures=(delay_steps.StepError, ScheduleError))
    waves["drift"] = [waves.pop(drift_name(vdd, temp))[0] for vdd, temp in DRIFT_POINTS]
    return plans, ups, waves, found["delays"]


def main():
    try:
        env = delay_bench.environment()
        before = delay_bench.cpu_seconds()
        plans, ups, waves, (delay0, delay_last) = measure(env)
    except (delay_bench.RunError, ScheduleError) as error:
        fail(str(error))
    vdd = float(env["vdd"])
    folder = Path(env["dir"])

    # steps on the running clock, judged against this run's own table
    try:
        records, runts, unpaired = {}, 0, []
        for name in [name for name in plans if name.startswith(("up_", "down_"))]:
            schedule, _, flight = plans[name]
            found_records, found_runts, found_unpaired = steps(
                waves[name][0], schedule, vdd, flight, delay0, delay_last)
            records[name] = found_records
            runts += found_runts
            unpaired += found_unpaired
        # a code where one run up stops and the next starts takes the next run's delay, its
        # last certain edge before the first step, which is the edge the whole sweep keeps.
        # the run that stops there can keep a later one, in another divider phase. code HALF
        # takes the lower sweep's, as before
        delays = {}
        for names in reversed(ups):
            for name in names:
                delays |= delay_steps.table(records[name])
        table = [1e12 * d for d in delay_steps.delay_list(delays)]
        wrong = sum((delay_steps.misplaced(found_records, delays)
                     for found_records in records.values()), [])
    except delay_steps.StepError as error:
        fail(str(error))
    (folder / "tracking_table.txt").write_text(
        "".join(f"{c} {d:.4f}\n" for c, d in enumerate(table)))
    # a lost edge, or one no launch explains, is misplaced too, and has no excess of its own
    (folder / "misplaced.txt").write_text("".join(
        f"{r.signal} launch {r.direction:+d} at {1e9 * r.launch:.4f} ns, codes {r.codes}, "
        f"delay {1e12 * r.delay:.2f} ps, {1e12 * excess:.2f} ps beyond one step\n"
        for r, excess in wrong) + "".join(
        f"{signal} launch {direction:+d}, unpaired edge at {1e9 * time:.4f} ns\n"
        for signal, direction, time in unpaired))

    # drift of the clock path from the pad
    drift_start = CLOCK_START + DRIFT_SETTLE - PERIOD
    try:
        paths = delay_drift.path_delays(waves["drift"], [point[0] for point in DRIFT_POINTS],
                                        plans["drift"][0], DRIFT_CODES, table, PERIOD,
                                        drift_start, plans["drift"][2])
        drift = delay_drift.drift_at_lock(paths, DRIFT_CODES, table, UI)
    except delay_drift.DriftError as error:
        fail(str(error))
    cpu = delay_bench.cpu_seconds() - before

    # figures
    range_ps = table[-1] - table[0]
    print(f"glitches = {len(wrong) + len(unpaired) + runts}")
    print(f"glitches_misplaced = {len(wrong) + len(unpaired)}")
    print(f"glitches_unpaired = {len(unpaired)}")
    print(f"glitches_runts = {runts}")
    print(f"worst_step_error_ps = {max([0.0] + [1e12 * e for _, e in wrong]):.2f}")
    print(f"edges_checked = {sum(len(found_records) for found_records in records.values())}")
    print(f"range_ps = {range_ps:.2f}")
    for code, spread in zip(DRIFT_CODES, paths.spread_ps):
        print(f"drift_code{code}_ps = {spread:.2f}")
    print(f"lock_code = {drift.lock_code:.1f}")
    print(f"drift_ps = {drift.drift_ps:.2f}")
    print(f"headroom_ps = {range_ps - 1e12 * UI - 2 * drift.drift_ps:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
