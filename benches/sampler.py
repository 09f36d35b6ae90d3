#!/usr/bin/env python3
"""Sampler bench: each sampler's offset after the offset calibration's trim search, over fixed
mismatch seeds.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner.
"""

import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import sampler_offset, spice  # noqa: E402
from golane.codes import MIDDLE_TRIM  # noqa: E402
from golane.sampler_offset import TRIM_BITS, OffsetError  # noqa: E402

# mismatch: every transistor of a sampler gets its own delvtrand, so a matched pair differs by
# 15 mV sigma. Seed k draws its sampler's shifts in the netlist's device order from
# numpy.random.default_rng(k). On one pmos_lvt and one nmos_rvt at tt, delvtrand = +10 mV
# moved the gate voltage at a fixed current by exactly 10.0 mV towards the source, so a
# positive value lowers |Vth| of either type
SEEDS = tuple(range(1, 31))
SIGMA = 15e-3 / np.sqrt(2)

# decks of five seeds, at most two running at a time with one thread each. Decks of 15 seeds
# took about a fifth more CPU time a seed than decks of five
DECK_SEEDS = 5
PROCESSES = 2

UI = 1.0 / 12e9
PERIOD = 2 * UI
EDGE = 20e-12
T_RAMP = 100e-12
FIRST = 150e-12

# the deck's control loop stops twice a decision: as the clock source's edge starts, to read
# each reference, and again in the reset phase, to read each q and move the inputs of the next
# decision. The reference node rises by about 0.5 mV while the sampler evaluates and comes back
# during reset, so each input level is set from the reference at the last sampling edge. Near
# its threshold the sampler at ss settled q up to 0.45 periods after ck rose, so the bench
# reads q READ after ck rises, about when the deck reads it
STOP = 0.6 * PERIOD
READ = 0.55 * PERIOD

# trim pins, cal and the input level step through 1 kohm onto 5 fF, a time constant of 5 ps,
# and have settled to well under 0.01 mV of the input before the next decision
FILTER_OHMS = 1e3
FILTER_FARADS = 5e-15

# solver: with a 3 ps largest step one seed's untrimmed offset moved by about 3 mV and its
# final code by one, and with 5 ps the run stopped on a time step too small. At 2 ps the
# residuals of seeds 1 and 2 at tt lay within 0.11 mV of a 1 ps run and within 0.3 mV of gear
# at reltol 2e-4 with 1 ps
SOLVER = ".options method=trap reltol=5e-4 minbreak=0.1p rshunt=1e9 klu"
MAX_STEP = 2e-12

# decisions, in order. The untrimmed offset is bisected at the middle code from +-96 mV to
# 12 mV, which is enough for its spread. With cal set, each trim step takes a majority of three
# decisions: the simulation has no noise, so the three agree unless the select has not settled
# or the offset at that code lies within the sampler's memory of its last decision. Cal clears
# during the reset phase, and at ss the select had not settled by the next sampling edge,
# which read 0.65 mV off, so one decision is dropped. The logic's search leaves the threshold
# below zero at the final code, so the residual is bisected from -28 to +4 mV, to 0.125 mV. The
# calibration's last check at the final code, which in a simulation without noise repeats the
# last step's decision except at code 0, is taken from the residual's sign
UNTRIMMED_STEPS = 4
UNTRIMMED_SPAN = (-0.096, 0.096)
MAJORITY = 3
RESIDUAL_STEPS = 8
RESIDUAL_SPAN = (-0.028, 0.004)

# a turn is accepted within these, and the input must sit within the tracking limits of the
# search's level at every sampling edge. The untrimmed search's first level is the source's
# own, which sits about 0.1 mV from the reference after start-up
UNTRIMMED_RESOLUTION = 12.5e-3
RESIDUAL_RESOLUTION = 0.25e-3
UNTRIMMED_TRACKING = 0.5e-3
RESIDUAL_TRACKING = 0.1e-3


def phases():
    """Index ranges of the decisions: untrimmed search, calibration steps, residual search,
    and the total count."""
    untrimmed = range(UNTRIMMED_STEPS)
    first = untrimmed.stop
    steps = [range(first + MAJORITY * step, first + MAJORITY * (step + 1))
             for step in range(TRIM_BITS)]
    residual = range(steps[-1].stop + 1, steps[-1].stop + 1 + RESIDUAL_STEPS)
    return untrimmed, steps, residual, residual.stop


# deck

def fail(message):
    raise spice.BenchError(message)


def environment():
    env = spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST", "WIRE"])
    try:
        env["vdd"] = float(env["vdd"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {env['vdd']}")
    return env


def filtered(name, node, level):
    return [f"v{name} {name}_src 0 dc {level:.6g}",
            f"rf{name} {name}_src {node} {FILTER_OHMS:.6g}",
            f"cf{name} {node} 0 {FILTER_FARADS:.6g}"]


def sampler_lines(seed, vdd):
    """One seed's sampler: its input at the reference level through 25 ohm, its own
    reference through 1 kohm onto 2 pF, its clock through a kit inverter, and a kit inverter
    on q. The inverter's input is two 3-fin gates, as is a kit flop's D pin; the flop itself
    made the run half as long again."""
    trims = [f"trim{seed}_{bit}" for bit in range(TRIM_BITS)]
    lines = filtered(f"in{seed}", f"inf{seed}", vdd / 4)
    lines += [f"ein{seed} ine{seed} 0 inf{seed} 0 1", f"rin{seed} ine{seed} in{seed} 25",
              f"rref{seed} refs ref{seed} 1k", f"cref{seed} ref{seed} 0 2p",
              f"rck{seed} cks cki{seed} 100",
              f"xck{seed} 0 vdd cki{seed} ck{seed} INVx4_ASAP7_75t_R",
              f"cwck{seed} ck{seed} 0 {{0.15f*wire}}",
              f"rcal{seed} cals cal{seed} {FILTER_OHMS:.6g}",
              f"ccal{seed} cal{seed} 0 {FILTER_FARADS:.6g}"]
    for bit, pin in enumerate(trims):
        lines += filtered(f"t{seed}_{bit}", pin, vdd * ((MIDDLE_TRIM >> bit) & 1))
    lines += [f"xs{seed} in{seed} ref{seed} ck{seed} cal{seed} {' '.join(trims)} q{seed} vdd 0 "
              f"sampler_seed{seed}",
              f"xq{seed} 0 vdd q{seed} qn{seed} INVx1_ASAP7_75t_R",
              f"cwqn{seed} qn{seed} 0 {{0.15f*wire}}"]
    return lines


def edge_times(count):
    return [FIRST + k * PERIOD for k in range(count)]


def set_level(seed, level):
    """The input source at the reference node's level at the last edge plus level."""
    return [f"let x{seed} = r{seed} + {level}", f"alter vin{seed} dc = $&x{seed}"]


def bisect(seed, half):
    return [f"if v(q{seed})[length(time)-1] > {half:.6g}", f"let hi{seed} = lev{seed}", "else",
            f"let lo{seed} = lev{seed}", "end", f"let lev{seed} = (lo{seed} + hi{seed}) / 2"]


def start_search(seed, span):
    low, high = span
    return [f"let lo{seed} = {low:.6g}", f"let hi{seed} = {high:.6g}",
            f"let lev{seed} = {0.5 * (low + high):.6g}"]


def actions(seeds, vdd):
    """Control lines after each decision's stop: the same searches as sampler_offset, written
    in ngspice's control language so that the whole search runs in one transient."""
    untrimmed, steps, residual, count = phases()
    half = vdd / 2
    after = [[] for _ in range(count)]
    for seed in seeds:
        for k in untrimmed[:-1]:
            after[k] += bisect(seed, half) + set_level(seed, f"lev{seed}")
        after[untrimmed[-1]] += set_level(seed, "0")

        # successive approximation, a majority of ones keeps the bit
        for step, decisions in enumerate(steps):
            for k in decisions:
                after[k] += [f"if v(q{seed})[length(time)-1] > {half:.6g}",
                             f"let ones{seed} = ones{seed} + 1", "end"]
            bit = TRIM_BITS - 1 - step
            last = decisions[-1]
            after[last] += [f"if ones{seed} < {MAJORITY // 2 + 1}",
                            f"alter vt{seed}_{bit} dc = 0", "end", f"let ones{seed} = 0"]
            if bit:
                after[last].append(f"alter vt{seed}_{bit - 1} dc = {vdd:.6g}")

        after[steps[-1][-1]] += start_search(seed, RESIDUAL_SPAN)
        for k in (steps[-1][-1], residual[0] - 1):
            after[k] += set_level(seed, f"lev{seed}")
        for k in residual[:-1]:
            after[k] += bisect(seed, half) + set_level(seed, f"lev{seed}")

    after[untrimmed[-1]].append(f"alter vcal dc = {vdd:.6g}")
    after[steps[-1][-1]].append("alter vcal dc = 0")
    return after


def control(seeds, vdd, name):
    count = phases()[-1]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for seed in seeds:
        lines += start_search(seed, UNTRIMMED_SPAN) + [f"let ones{seed} = 0"]
    for k, (edge, after) in enumerate(zip(edge_times(count), actions(seeds, vdd))):
        lines += [f"stop when time > {edge:.9e}", "resume" if k else "run", "delete all"]
        lines += [f"let r{seed} = v(ref{seed})[length(time)-1]" for seed in seeds]
        lines += [f"stop when time > {edge + STOP:.9e}", "resume", "delete all"] + after
    vectors = []
    for seed in seeds:
        vectors += [f"v(ck{seed})", f"v(q{seed})", f"v(in{seed})", f"v(ref{seed})",
                    f"v(cal{seed})"] + [f"v(trim{seed}_{bit})" for bit in range(TRIM_BITS)]
    lines += ["resume", "echo transient ends", "rusage tranpoints traniter trantime",
              f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc"]
    return lines


def deck(env, seeds, samplers, name):
    vdd = env["vdd"]
    stop = edge_times(phases()[-1])[-1] + 0.75 * PERIOD
    lines = [f"* golane sampler offset, seeds {seeds[0]} to {seeds[-1]} at {env['corner']}",
             f".include {env['header']}", f".include {env['netlist']}"]
    lines += [samplers[seed] for seed in seeds]
    lines += [f"vsupply vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})", "vref refs 0 {vdd/4}",
              f"vck cks 0 pulse({vdd:.6g} 0 {FIRST:.9e} {EDGE:.3e} {EDGE:.3e} "
              f"{PERIOD / 2 - EDGE:.9e} {PERIOD:.9e})",
              "vcal cals 0 dc 0"]
    for seed in seeds:
        lines += sampler_lines(seed, vdd)
    lines.append(".ic " + " ".join(f"v(ref{seed})={{vdd/4}}" for seed in seeds))
    lines += [SOLVER, f".tran 1p {stop:.9e} 0 {MAX_STEP:.1e} uic"]
    lines += control(seeds, vdd, name) + [".end", ""]
    return "\n".join(lines), stop


# runs

def finish(folder, name, process, stop):
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    marks = [mark for mark in spice.FAILURE_MARKS if mark in log]
    if code != 0 or marks or "transient ends" not in log:
        fail(f"{name} failed (exit {code}; {', '.join(marks) or 'no mark'}), "
             f"see {folder / name}.log")
    try:
        wave = spice.read_wrdata(folder / f"{name}.dat")
    except (OSError, ValueError) as error:
        fail(str(error))
    if wave["time"][-1] < stop * (1 - 1e-6):
        fail(f"{name}.dat stops at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return wave


def seed_figures(wave, seed, vdd):
    """Untrimmed offset, trim code, range flag and residual offset of one seed, read again from
    its waveforms. The searches that the deck made must agree with sampler_offset's, or the run
    fails; a search that found no turn leaves its offset as None with the reason."""
    untrimmed, steps, residual, count = phases()
    t = wave["time"]
    try:
        edges, decided = sampler_offset.decisions(t, wave[f"v(ck{seed})"], wave[f"v(q{seed})"],
                                                  vdd, count, READ)
        levels = sampler_offset.levels_at(t, wave[f"v(in{seed})"] - wave[f"v(ref{seed})"], edges)
        cal = sampler_offset.levels_at(t, wave[f"v(cal{seed})"], edges) > vdd / 2
        pins = sampler_offset.trim_codes(t, [wave[f"v(trim{seed}_{bit})"]
                                             for bit in range(TRIM_BITS)], edges, vdd)
    except OffsetError as error:
        fail(f"seed {seed}: {error}")

    # the deck's searches against sampler_offset's
    tried, _, _ = sampler_offset.bisection(decided[untrimmed], *UNTRIMMED_SPAN)
    codes, code = sampler_offset.trim_search([decided[step] for step in steps])
    found, _, _ = sampler_offset.bisection(decided[residual], *RESIDUAL_SPAN)
    expected = np.full(count, MIDDLE_TRIM)
    for step, code_tried in zip(steps, codes):
        expected[step.start:] = code_tried
    expected[steps[-1].stop:] = code
    calibrating = np.zeros(count, dtype=bool)
    calibrating[steps[0].start:steps[-1].stop] = True
    if np.any(pins != expected):
        fail(f"seed {seed}: trim codes {pins.tolist()} where the search gives "
             f"{expected.tolist()}")
    if np.any(cal != calibrating):
        fail(f"seed {seed}: cal is not set exactly for the calibration's decisions")
    for indices, wanted, tracking in ((untrimmed, tried, UNTRIMMED_TRACKING),
                                      (residual, found, RESIDUAL_TRACKING)):
        off = np.abs(levels[indices] - np.array(wanted))
        if np.max(off) > tracking:
            fail(f"seed {seed}: the input sat {1e3 * np.max(off):.3f} mV from the search's level")

    record = {"seed": seed, "code": code}
    for key, indices, resolution in (("untrimmed", untrimmed, UNTRIMMED_RESOLUTION),
                                     ("residual", residual, RESIDUAL_RESOLUTION)):
        try:
            record[key], record[f"{key}_gap"] = sampler_offset.threshold(
                levels[indices], decided[indices], resolution)
        except OffsetError as error:
            record[key] = record[f"{key}_gap"] = None
            record[f"{key}_note"] = str(error)

    # zero input decides 1 where the threshold lies below zero, also below the residual's levels
    if record["residual"] is None:
        high = int(np.all(decided[residual] == 1))
    else:
        high = int(record["residual"] < 0)
    record["outside"] = sampler_offset.out_of_range(code, high)
    return record


def run(env):
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist = Path(env["netlist"]).read_text()
    except OSError as error:
        fail(f"{env['netlist']}: {error.strerror}")
    try:
        lines = sampler_offset.subcircuit(netlist, "sampler")
        count = len(sampler_offset.devices(lines))
        samplers = {seed: sampler_offset.with_mismatch(lines, f"sampler_seed{seed}",
                                                       sampler_offset.draw(seed, count, SIGMA))
                    for seed in SEEDS}
    except OffsetError as error:
        fail(str(error))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pending = [SEEDS[start:start + DECK_SEEDS] for start in range(0, len(SEEDS), DECK_SEEDS)]
    running, waves = [], []
    try:
        while pending or running:
            if pending and len(running) < PROCESSES:
                seeds = pending.pop(0)
                name = f"sampler{seeds[0]}"
                text, stop = deck(env, seeds, samplers, name)
                running.append((name, seeds, spice.start_run(folder, name, text), stop))
                continue
            done = [job for job in running if job[2].poll() is not None]
            if not done:
                time.sleep(0.5)
                continue
            name, seeds, process, stop = done[0]
            running.remove(done[0])
            waves.append((seeds, finish(folder, name, process, stop)))
    finally:
        for _, _, process, _ in running:
            process.kill()
            process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    records = sorted((seed_figures(wave, seed, env["vdd"]) for seeds, wave in waves
                      for seed in seeds), key=lambda record: record["seed"])
    write_records(folder / "sampler_seeds.txt", records)
    try:
        found = sampler_offset.figures([record["residual"] for record in records],
                                       [record["untrimmed"] for record in records],
                                       [record["code"] for record in records],
                                       [record["outside"] for record in records])
    except OffsetError as error:
        fail(str(error))
    return found | {"cpu_s": cpu}


def write_records(path, records):
    def mv(value):
        return "-" if value is None else f"{1e3 * value:.3f}"

    rows = ["seed untrimmed_mv code outside residual_mv residual_gap_mv"]
    for record in records:
        notes = [record[key] for key in ("untrimmed_note", "residual_note") if key in record]
        rows.append(f"{record['seed']} {mv(record['untrimmed'])} {record['code']} "
                    f"{int(record['outside'])} {mv(record['residual'])} "
                    f"{mv(record['residual_gap'])}"
                    + (f"  # {'; '.join(notes)}" if notes else ""))
    path.write_text("\n".join(rows) + "\n")


def main():
    try:
        figures = run(environment())
    except spice.BenchError as error:
        sys.exit(f"sampler: {error}")
    for name in ("residual_mv", "seeds", "untrimmed_max_mv", "untrimmed_sigma_mv",
                 "out_of_range", "trim_min", "trim_max", "cpu_s"):
        value = figures[name]
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
