#!/usr/bin/env python3
"""The detector's zero and gain over fixed mismatch seeds at tt, ss and ff, written to
model/detector_spread.txt for the model."""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import block_runs, delay_bench, delay_steps, detector, spice  # noqa: E402
from golane import detector_spread as spread  # noqa: E402

CONFIG = ROOT / "signoff/slice.toml"
LIMITS = ROOT / "signoff/slice.limits.toml"
OUTPUT = ROOT / "model/detector_spread.txt"
BUILD = ROOT / "build/spread"

PARALLEL = 2

# detector words: two phases, each in two words. Transitions on ckd edges 0 and 5 of a word
# are a rise and a fall on opposite edges, so each word accepts exactly one of them and the
# toggled input phase makes the two words of a phase accept one of each. Rising and falling
# zeros differ under mismatch, because a receiver's threshold offset delays one direction and
# advances the other, and a word that accepted several transitions would mix them
PHASES = (-0.2, -0.2, 0.1, 0.1)
EDGES = (0, 5)

# ngspice ran past the stop of a four-word run, which lies 13 ps before a ckd edge, and
# aborted there with a negative time step; the same deck stopped 50 ps later ran through
LATER_STOP = 50e-12

# comparator decisions. The sign comparator's offset is found on its own, from decisions at
# known inputs, because a search for the sign's turn through the whole path would cost a
# detector run a step. vup and vdn are set through ngspice's ideal switches (100 ohm on),
# which open before each decision, so the comparator's kickback lands on the pump's capacitors
# as it does at a word's end. A kit transmission gate in their place, with its own charge on
# opening, has not been run.
# The pump is there, with up, dn and rst low, for the load its switches put on vup and vdn.
# Neighbouring decisions never sit at neighbouring levels, so any memory from one decision to
# the next would show as a second turn and fail the search
SLOT = 0.5e-9
FIRST_SLOT = 0.3e-9
HOLD_OPEN = 0.2e-9
CLOCK_RISE = 0.25e-9
CLOCK_HIGH = 0.17e-9
SIGN_READ = 0.48e-9
COARSE_HALF_MV = 96.0
COARSE_STEP_MV = 6.0
FINE_HALF_MV = 6.0
FINE_STEP_MV = 0.5


def fail(message):
    raise spice.BenchError(message)


# corner libraries

def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def write_library(corner, folder):
    """Header and netlist of one corner, as signoff gives them to a bench: the kit's models at
    the corner's supply, temperature and params, and every cell of the configuration."""
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    process = corner["process"].upper()
    models = Path(os.environ["PDK_ROOT"]) / f"asap7/models/ngspice/7nm_{process}.pm"
    if not models.is_file():
        fail(f"no kit models at {models}")
    header = [f"* {corner['name']}", f".include {models}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".param {name}={value}" for name, value in corner["params"].items()]

    cells = [f"* the cells of {CONFIG.relative_to(ROOT)}"]
    for cell in tomllib.loads(CONFIG.read_text())["cell"]:
        if "netlist" in cell:
            path = ROOT / cell["netlist"]
            if not path.is_file():
                fail(f"{path} is missing, run make kit")
            cells.append(f'.include "{path}"')
        else:
            cells += [f"* {cell['name']}", (ROOT / cell["schematic"]).read_text().rstrip()]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    params = corner["params"]
    return {"corner": corner["name"], "process": corner["process"],
            "header": str(folder / "header.spice"),
            "netlist": str(folder / "cells.spice"), "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]), "rscale": float(params["rscale"]),
            "cscale": float(params["cscale"]), "wire": float(params["wire"])}


# runs

class Runs:
    """ngspice jobs in their own folders, at most PARALLEL at a time. Each job's follow-up
    gets its waveform and may add jobs, at the end of the queue or ahead of it."""

    def __init__(self):
        self.pending = []

    def add(self, folder, job, then, first=False):
        entry = (Path(folder), job, then)
        if first:
            self.pending.insert(0, entry)
        else:
            self.pending.append(entry)

    def run(self):
        running = {}
        try:
            while self.pending or running:
                if self.pending and len(running) < PARALLEL:
                    folder, (name, text, files, stop), then = self.pending.pop(0)
                    folder.mkdir(parents=True, exist_ok=True)
                    running[(folder, name)] = (spice.start_run(folder, name, text), files, stop,
                                               then)
                    continue
                done = [key for key, entry in running.items() if entry[0].poll() is not None]
                if not done:
                    time.sleep(0.5)
                    continue
                (folder, name), (process, files, stop, then) = done[0], running.pop(done[0])
                try:
                    waves = delay_bench.finish(folder, name, process, files, stop)
                except delay_bench.RunError as error:
                    fail(str(error))
                then(waves[0])
        finally:
            for process, _, _, _ in running.values():
                process.kill()
                process.wait()


# detector runs

def directions(wave, vdd, words, starts):
    """For every word, whether each accepted transition (the last pad crossing of ref before
    its DN pulse opens, as block_runs.accepted pairs them) rises."""
    t = wave["time"]
    crossings, turns = delay_steps.crossings(t, wave["v(pad_rx)"] - wave["v(ref)"], 0.0)
    opened = block_runs.crossings(wave, "v(dn)", vdd / 2, True)
    found = []
    for begin, end in zip(starts, words.decided):
        pulses = opened[(opened > begin) & (opened <= end)]
        found.append([bool(turns[crossings < pulse][-1] > 0) for pulse in pulses])
    return found


def detector_result(wave, vdd, nominal):
    """Gain (V/s), the zeros of rising and falling transitions (s) and the fit's residual of
    one run, and the mean of vup and vdn at the decisions of words with one accepted
    transition. The nominal run also gives the sign's polarity through block_runs' own
    figures; a seed's zero can lie beyond the phases, where those figures could not tell it."""
    words, starts = block_runs.decided_words(wave, vdd)
    lateness = block_runs.accepted(wave, vdd, words, starts)
    rising = directions(wave, vdd, words, starts)
    counts = np.array([len(found) for found in lateness])
    ups = np.array([sum(found) for found in rising])
    gain, rise, fall, residual = spread.fit_split(words.nets, [sum(found) for found in lateness],
                                                  ups, counts - ups)
    single = words.decided[counts == 1]
    if single.size == 0:
        fail("no detector word with exactly one accepted transition")
    cm = spice.sample(wave["time"], 0.5 * (wave["v(vup)"] + wave["v(vdn)"]), single)
    result = {"gain": gain, "rise": rise, "fall": fall, "residual": residual,
              "cm": float(np.mean(cm)), "counts": counts}
    if nominal:
        _, _, result["polarity"], _ = block_runs.detector_figures(wave, vdd)
    return result


def later_stop(job, extra):
    name, text, files, stop = job
    old = f".tran 1p {stop:.9e} 0 "
    if text.count(old) != 1:
        fail(f"{name}: no single .tran line stopping at {stop:.9e} s")
    return name, text.replace(old, f".tran 1p {stop + extra:.9e} 0 "), files, stop + extra


def seed_runs(runs, env, label, netlist_text, delay, results):
    folder = BUILD / env["corner"] / label
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    seeded = dict(env, netlist=str(netlist))

    # a seed whose run gives no zero is kept out of the figures and named in the report, so
    # that one broken detector does not cost the other seeds
    def detector_done(wave):
        try:
            results[label] = detector_result(wave, env["vdd"], label == "nominal")
        except (spice.BenchError, spread.SpreadError) as error:
            if label == "nominal":
                raise
            results[label] = {"failed": str(error)}
            return
        results[label]["netlist"] = netlist_text

    def bias_done(wave):
        job = block_runs.detector_job(seeded, delay, block_runs.bias_levels(wave), PHASES,
                                      EDGES)
        runs.add(folder, later_stop(job, LATER_STOP), detector_done, first=True)

    runs.add(folder, block_runs.bias_job(seeded), bias_done)


# comparator decisions

def comparator_job(env, name, seeds, levels):
    """One deck with a sign comparator and pump of every seed's draws; seeds maps a label to
    its netlist text and common mode, levels a label to its differential inputs in mV."""
    count = {len(values) for values in levels.values()}
    if len(count) != 1:
        fail("every comparator needs the same number of decisions")
    count = count.pop()
    starts = FIRST_SLOT + SLOT * np.arange(count)
    stop = starts[-1] + SLOT
    vdd = env["vdd"]

    hold_times, hold_levels = [0.0], [1.0]
    for start in starts:
        hold_times += [start + HOLD_OPEN - block_runs.EDGE / 2,
                       start + HOLD_OPEN + block_runs.EDGE / 2,
                       start + SLOT - block_runs.EDGE / 2, start + SLOT + block_runs.EDGE / 2]
        hold_levels += [1.0, 0.0, 0.0, 1.0]
    body = [delay_bench.supply(), ".model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12",
            block_runs.source("hold", "hold", hold_times, hold_levels),
            f"vclk clk_src 0 pulse(0 {vdd} {FIRST_SLOT + CLOCK_RISE - block_runs.EDGE / 2:.9e} "
            f"{block_runs.EDGE:.3e} {block_runs.EDGE:.3e} {CLOCK_HIGH - block_runs.EDGE:.9e} "
            f"{SLOT:.9e})",
            "rclk clk_src clk_in 100"]
    vectors = ["v(hold)"]
    for label, (text, cm) in seeds.items():
        suffix = f"_{label}"
        body += [spread.renamed(text, "sign_comparator", suffix),
                 spread.renamed(text, "charge_pump", suffix)]
        differential = 1e-3 * np.asarray(levels[label], dtype=float)
        times = [0.0]
        values = {"up": [cm + differential[0] / 2], "dn": [cm - differential[0] / 2]}
        for start, value in zip(starts, differential):
            times += [start - block_runs.EDGE / 2, start + block_runs.EDGE / 2]
            values["up"] += [values["up"][-1], cm + value / 2]
            values["dn"] += [values["dn"][-1], cm - value / 2]
        for side in ("up", "dn"):
            body += [block_runs.source(f"{side}{suffix}", f"{side}_src{suffix}", times,
                                       values[side]),
                     f"s{side}{suffix} v{side}{suffix} {side}_src{suffix} hold 0 hold_switch"]
        body += [f"xcp{suffix} 0 0 0 vup{suffix} vdn{suffix} vdd 0 charge_pump{suffix}",
                 f"xclk{suffix} 0 vdd clk_in clk{suffix} BUFx2_ASAP7_75t_R",
                 f"xsc{suffix} vup{suffix} vdn{suffix} clk{suffix} sign{suffix} vdd 0 "
                 f"sign_comparator{suffix}",
                 f"xld{suffix} 0 vdd sign{suffix} signn{suffix} INVx1_ASAP7_75t_R"]
        vectors.append(f"v(sign{suffix})")
    return block_runs.deck(env, name, [], body, stop, vectors), starts + SIGN_READ


def comparator_signs(wave, reads, labels, vdd):
    try:
        return {label: detector.logic_levels(wave["time"], wave[f"v(sign_{label})"], reads, vdd)
                for label in labels}
    except detector.DetectorError as error:
        fail(f"comparator: {error}")


def comparator_offsets(runs, env, results, offsets):
    """Coarse decisions over the whole range for every seed, then fine ones around each
    seed's turn, each pass split over two decks."""
    labels = sorted(label for label in results if "failed" not in results[label])
    polarity = results["nominal"]["polarity"]
    halves = [labels[0::2], labels[1::2]]
    coarse = spread.fine_levels(0.0, COARSE_HALF_MV, COARSE_STEP_MV)
    folder = BUILD / env["corner"]

    def seeds(group):
        return {label: (results[label]["netlist"], results[label]["cm"]) for label in group}

    def fine_done(group, reads, levels):
        def then(wave):
            signs = comparator_signs(wave, reads, group, env["vdd"])
            for label in group:
                offsets[label] = spread.comparator_offset(levels[label], signs[label],
                                                          polarity)
        return then

    def coarse_done(index, group, reads):
        def then(wave):
            signs = comparator_signs(wave, reads, group, env["vdd"])
            levels = {}
            for label in group:
                centre, _ = spread.comparator_offset(coarse, signs[label], polarity)
                levels[label] = spread.fine_levels(centre, FINE_HALF_MV, FINE_STEP_MV)
            job, fine_reads = comparator_job(env, f"fine{index}", seeds(group), levels)
            runs.add(folder, job, fine_done(group, fine_reads, levels), first=True)
        return then

    for index, group in enumerate(halves):
        job, reads = comparator_job(env, f"coarse{index}", seeds(group),
                                    {label: coarse for label in group})
        runs.add(folder, job, coarse_done(index, group, reads))


# one corner

def run_corner(corner, seeds):
    env = write_library(corner, BUILD / corner["name"])
    text = Path(env["netlist"]).read_text()
    devices = spread.device_count(text)
    before = delay_bench.cpu_seconds()

    runs, results, found = Runs(), {}, {}
    netlists = {"nominal": text}
    netlists |= {f"seed{seed:02d}": spread.mismatched(text, spread.draws(seed, devices))
                 for seed in seeds}

    def channel_done(wave):
        found["delay"] = block_runs.channel_figures(wave, env["vdd"])["delay"]
        for label, netlist in netlists.items():
            seed_runs(runs, env, label, netlist, found["delay"], results)

    runs.add(BUILD / corner["name"], block_runs.channel_job(env), channel_done)
    runs.run()

    offsets = {}
    comparator_offsets(runs, env, results, offsets)
    runs.run()
    cpu = delay_bench.cpu_seconds() - before

    rows, failed = {}, {}
    for label in netlists:
        result = results[label]
        if "failed" in result:
            failed[label] = result["failed"]
            continue
        gain = 1e-9 * result["gain"]
        offset, resolution = offsets[label]
        path_zero = 0.5e12 * (result["rise"] + result["fall"])
        rows[label] = {"gain_mv_per_ps": gain, "path_zero_ps": path_zero,
                       "rise_fall_ps": 1e12 * (result["rise"] - result["fall"]),
                       "comp_offset_mv": offset, "comp_resolution_mv": resolution,
                       "zero_ps": spread.total_zero(path_zero, offset, gain),
                       "cm_mv": 1e3 * result["cm"],
                       "words_not_single": int(np.count_nonzero(result["counts"] != 1)),
                       "fit_residual_mv": 1e3 * result["residual"]}
    return rows, failed, devices, cpu


def corner_spread(name, rows, seeds):
    """Figures over the working seeds of rows (by label, with the nominal run's), printing
    each seed that gave no zero or whose detector does not work."""
    nominal = rows["nominal"]["gain_mv_per_ps"]
    labels, failed = [], 0
    for seed in seeds:
        label = f"seed{seed:02d}"
        row = rows.get(label)
        if row is None:
            print(f"{name}: {label} gave no zero")
        elif not spread.working(row["gain_mv_per_ps"], row["rise_fall_ps"], nominal):
            print(f"{name}: {label} does not work: gain {row['gain_mv_per_ps']:.2f} mV/ps, "
                  f"rising and falling zeros {row['rise_fall_ps']:.1f} ps apart")
        else:
            labels.append(label)
            continue
        failed += 1
    return spread.spread(*([rows[label][key] for label in labels]
                           for key in ("zero_ps", "gain_mv_per_ps", "path_zero_ps",
                                       "comp_offset_mv")), failed=failed)


def report(corner, rows, failed, devices, cpu, seeds):
    labels = [f"seed{seed:02d}" for seed in seeds if f"seed{seed:02d}" in rows]
    figures = corner_spread(corner["name"], rows, seeds)
    name = corner["name"]
    table = BUILD / name / "seeds.txt"
    columns = list(rows["nominal"])
    table.write_text("label " + " ".join(columns) + "\n" + "".join(
        label + " " + " ".join(f"{rows[label][key]:.4f}" for key in columns) + "\n"
        for label in ["nominal"] + labels))
    path_zeros = [rows[label]["path_zero_ps"] for label in labels]
    comparator = [rows[label]["comp_offset_mv"] for label in labels]
    print(f"{name}: {spread.line(name, figures)}")
    for label, reason in failed.items():
        print(f"{name}: {label} gave no zero: {reason}")
    for key, value in [("devices_with_mismatch", devices),
                       ("nominal_zero_ps", rows["nominal"]["zero_ps"]),
                       ("nominal_path_zero_ps", rows["nominal"]["path_zero_ps"]),
                       ("nominal_comp_offset_mv", rows["nominal"]["comp_offset_mv"]),
                       ("nominal_gain_mv_per_ps", rows["nominal"]["gain_mv_per_ps"]),
                       ("nominal_rise_fall_ps", rows["nominal"]["rise_fall_ps"]),
                       ("path_zero_sigma_ps", float(np.std(path_zeros, ddof=1))),
                       ("rise_fall_sigma_ps", float(np.std(
                           [rows[label]["rise_fall_ps"] for label in labels], ddof=1))),
                       ("comp_offset_mean_mv", float(np.mean(comparator))),
                       ("comp_offset_sigma_mv", float(np.std(comparator, ddof=1))),
                       ("zero_max_abs_dev_ps", float(np.max(np.abs(
                           np.array([rows[label]["zero_ps"] for label in labels])
                           - figures["zero_mean_ps"])))),
                       ("failed_seeds", len(failed)), ("cpu_s", cpu)]:
        print(f"{name}.{key} = {value:.6g}")
    return figures


def from_table(name, seeds):
    """Figures of a corner from the per-seed table of an earlier run."""
    path = BUILD / name / "seeds.txt"
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    columns = lines[0]
    try:
        found = {words[0]: dict(zip(columns[1:], map(float, words[1:]))) for words in lines[1:]}
    except ValueError as error:
        fail(f"{path}: {error}")
    if "nominal" not in found:
        fail(f"{path}: no nominal row")
    return corner_spread(name, found, seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=list(spread.CORNERS),
                        choices=spread.CORNERS)
    parser.add_argument("--seeds", type=int, default=20,
                        help="the first N of the fixed seeds")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--tables", action="store_true",
                        help="write the file from the per-seed tables of earlier runs")
    options = parser.parse_args(argv)
    if not 2 <= options.seeds <= len(spread.SEEDS):
        parser.error(f"--seeds must lie between 2 and {len(spread.SEEDS)}")
    seeds = spread.SEEDS[:options.seeds]

    print(f"delvtrand sigma {1e3 * spread.DEVICE_SIGMA_V:.3f} mV a device, seeds "
          f"{seeds[0]} to {seeds[-1]}")
    table, rows = corners(), {}
    try:
        for name in options.corners:
            if options.tables:
                rows[name] = from_table(name, seeds)
                print(spread.line(name, rows[name]))
                continue
            found, failed, devices, cpu = run_corner(table[name], seeds)
            rows[name] = report(table[name], found, failed, devices, cpu, seeds)
        spread.write_spread(options.output, rows)
    except (spice.BenchError, spread.SpreadError) as error:
        sys.exit(f"detector_spread: {error}")
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
