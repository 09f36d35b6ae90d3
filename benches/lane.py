#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor slice, pads and coupled channel at one corner.

Run by signoff as a command bench (SIGNOFF_* in the environment), by `make lane`, and with
--fidelity by `make fidelity`.
"""

import argparse
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import (block_runs, energy, eye, lane, logic_report, model_eye,  # noqa: E402
                    model_params, model_run, prbs, spice, stimulus)
from golane.held_line import HeldLineError, held_line  # noqa: E402
from budget import statistical_eye  # noqa: E402

UI = 1.0 / 12e9
PERIOD = 2 * UI
WORD_1G5 = 8 * UI

# bench timing; every source edge sits on one UI grid so that ngspice's breakpoints coincide.
# words are compared at the rx flops from 10 UI after the neighbours' 5 ns of settle. the
# first compared bit then reaches the pad 5.1 to 5.4 ns after the neighbours start, and the
# bench fails if it comes less than SETTLE after them
T_RAMP = 0.1e-9
T_RESET = 5 * UI
T_NEIGHBOURS = 6 * UI
SETTLE = 5.0e-9
RX_LATENCY_ALLOWANCE = 10 * UI
COMPARED_CYCLES = 16
EDGE = 20e-12

# the compared bits are split over two ngspice processes of one thread each. the second
# starts its data, aggressors and neighbours at other PRBS7 phases, so it meets other
# patterns at the word and even/odd boundaries
PARTS = (
    {"data": 0, "aggressors": 17, "neighbours": 5},
    {"data": 68, "aggressors": 59, "neighbours": 83},
)

# solver: trapezoidal integration at reltol 3e-4 with a 2 ps largest step, measured against
# gear at 2e-4 with a 1 ps step by `make fidelity`. with a 4 ps step the run stopped within
# 2 ns at every corner, whatever the method, tolerance or matrix solver, with 3 ps at ff after
# 4 ns, with 2.5 ps at ff at the model's code 43 after 7.8 ns, and at ff at code 44 after
# 1.49 ns at reltol 5e-4 and after 4.16 ns at 4e-4 (design notes). KLU
# stops on a singular matrix where a node floats between two off devices, so every node gets
# 1 Gohm to ground (0.7 nA, far below any figure). edges on one grid meet as breakpoints a
# rounding apart, which minbreak merges
SOLVERS = {
    "fast": (".options method=trap reltol=3e-4 minbreak=0.1p rshunt=1e9 klu", 2e-12),
    "reference": (".options method=gear reltol=2e-4 minbreak=0.1p rshunt=1e9 klu", 1e-12),
}
FIDELITY_STOP = 4e-9

# PRBS7 phase search for the eye, then the fold over every compared bit
EYE_PROBE_BITS = 16
EYE_SEARCH = 130

# the sampler decides this long after its ck rises (rx_path bench, tt: 7.7 ps even, 9.1 ps odd)
APERTURE = 8.4e-12

# the serializer's ck1g5 first rises this long after rst falls (first lane run at tt)
CK1G5_AFTER_RESET = 547e-12

LIBRARY = [
    "benches/lib/tx_supply.sp",
    "benches/lib/neighbour.sp",
    "benches/lib/aggressor.sp",
    "benches/lib/channel.sp",
    "benches/lib/clock_fanout.sp",
    "circuits/tx_serializer.sp",
]

MEASURED = [
    "v(pad_rx)", "v(ref)", "v(ck1g5)", "v(ck1g5_tx)", "v(ckd)", "v(vdd_die)",
    "v(fe0)", "v(fe1)", "v(fe2)", "v(fe3)", "v(fo0)", "v(fo1)", "v(fo2)", "v(fo3)",
    "v(decision)", "v(clk_sc)",
    "i(vs_txd)", "i(vs_txc)", "i(vrxd)", "i(vrxc)", "i(vpd)",
]

FAILURE_MARKS = spice.FAILURE_MARKS

# the data lane's neighbours on its trace (agd_a, agd_b) and the clock lane's (agc_a, agc_b)
AGGRESSORS = ("agd_a", "agd_b", "agc_a", "agc_b")

# the model's cases (tests/cases/model_*.case): the transistor lane takes its codes from the
# training case's lane 0, which carries no skew and no offset
TRAINING_CASE = "model_training_s41"
DRIFT_CASES = ("model_drift_slow_s42", "model_drift_fast_s43")
MARGIN_CASE = "model_margin_s44"
REFERENCE_LANE = 0
CODES_FILE = "model_codes.txt"


def corner():
    try:
        return spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST", "WIRE"])
    except spice.BenchError as error:
        sys.exit(f"lane: {error}")


def model_stage(env, folder, quiet=False):
    """The model's block runs at the corner, then its cases on both dies' logic; prints the
    model's figures and returns the codes that training left on the reference lane."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        params = folder / "params"
        blocks = block_runs.run(params)
        cases = model_run.write_corner_cases(env["corner"], folder / "cases",
                                             (TRAINING_CASE, *DRIFT_CASES, MARGIN_CASE))
        executable = model_run.build(folder / "model")
        results = model_run.run_cases(executable, params, cases, folder / "model",
                                      traces=(TRAINING_CASE,) if not quiet else ())
    except (spice.BenchError, model_run.ModelError, model_params.ParamsError) as error:
        sys.exit(f"lane: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    figures, code = model_figures(results, cases, params)
    figures |= margin_budget(params, env["corner"], folder / "budget.txt")
    for name, value in blocks.items():
        print(f"block_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {cpu:.1f}")
    (folder / CODES_FILE).write_text("".join(f"{key} {value}\n" for key, value in code.items()))
    return code


def margin_budget(params, corner, record):
    """The statistical eye's timing margin at an estimated 1e-12 from the corner's block runs,
    its whole printout, with every assumption, written to record. The lock spread is the
    detector's recorded one: its path's sigma, and its comparator's offset sigma over the pump's
    gain and the transitions of a word."""
    try:
        model, _, _ = model_params.read(params)
        link = statistical_eye.load(params, statistical_eye.recorded_lock_sigma_ps(model, corner))
        result = statistical_eye.budget(link)
    except (statistical_eye.BudgetError, model_params.ParamsError) as error:
        sys.exit(f"lane: margin budget: {error}")
    record.write_text(statistical_eye.report(link, result) + "\n")
    return {"margin_ui": result.margin_ui, "margin_opening_ui": result.opening_ui,
            "margin_sampling_offset_ps": result.sampling_offset_ps,
            "margin_lock_sigma_ps": link.assumed.lock_sigma_ps,
            "margin_random_jitter_ps": statistical_eye.random_jitter_ps(link),
            "margin_supply_jitter_ps": statistical_eye.supply_jitter_ps(link)}


def read_codes(folder):
    """The codes that a lane run took from the model, as its model stage wrote them."""
    try:
        lines = (Path(folder) / CODES_FILE).read_text().splitlines()
        code = {key: int(value) for key, value in (line.split() for line in lines)}
    except (OSError, ValueError) as error:
        raise spice.BenchError(f"{Path(folder) / CODES_FILE}: {error}") from None
    if sorted(code) != ["delay_code", "trim_even", "trim_odd"]:
        raise spice.BenchError(f"{Path(folder) / CODES_FILE}: keys {sorted(code)}")
    return code


def model_figures(results, cases, params):
    """Figures of the corner's cases and the reference lane's codes. A case that ran to no
    result counts as one failure and gives none of its figures."""
    # the mismatch case is judged by the lanes it repairs, its own checks are printed apart
    judged = {name: result[0] if isinstance(result, tuple) else result
              for name, result in results.items()}
    margin = {MARGIN_CASE: judged.pop(MARGIN_CASE)} if MARGIN_CASE in judged else {}
    failures, count = logic_report.summary(judged)
    figures = {"failures": failures, "cases": count}
    if margin:
        figures["margin_case_failures"] = logic_report.summary(margin)[0]
    for name, result in results.items():
        if not isinstance(result, tuple):
            print(f"lane: {name}: no result ({result})")
    records, healthy_repaired = {}, 0
    for path in cases:
        result = results[path.stem]
        if not isinstance(result, tuple):
            continue
        try:
            records[path.stem] = logic_report.lane_records(result[1], path.stem)
        except logic_report.ReportError as error:
            print(f"lane: {error}")
            figures["failures"] += 1
            continue
        broken = model_run.expected_failures(path)
        healthy_repaired += sum(record.failure != 0 for record in records[path.stem]
                                if record.lane not in broken)
        case = result[0]
        print(f"lane: {path.stem}: {case.failures} failed of {case.checks} checks, training "
              f"{case.training_us:.3f} us, {case.words} words, {case.word_errors} word errors, "
              f"{case.repaired} repaired, {case.pinned} pinned")

    if len(records) == len(cases):
        figures["healthy_repaired"] = healthy_repaired
    training = results.get(TRAINING_CASE)
    if isinstance(training, tuple) and training[0].training_us > 0:
        figures["training_us"] = training[0].training_us
    drift = [results.get(name) for name in DRIFT_CASES]
    if all(isinstance(result, tuple) for result in drift):
        figures["drift_word_errors"] = sum(result[0].word_errors for result in drift)
        figures["drift_pinned"] = sum(result[0].pinned for result in drift)
        figures["drift_words"] = sum(result[0].words for result in drift)
    if MARGIN_CASE in records:
        healthy = [record for record in records[MARGIN_CASE] if record.failure == 0]
        widest = max(record.ui for record in records[MARGIN_CASE])
        measured = [record.ui for record in healthy if record.ui > 0]
        try:
            if healthy:
                figures["pass_range_min_ui"] = min(record.pass_range_ui(widest)
                                                   for record in healthy)
        except logic_report.ReportError as error:
            print(f"lane: {MARGIN_CASE}: {error}")
        if measured:
            figures["ui_codes_min"] = min(measured)
            figures["ui_codes_max"] = max(measured)
        figures["ui_unmeasured"] = sum(record.ui == 0 for record in healthy)
    try:
        model, _, _ = model_params.read(params)
        sigma, slope = model_run.receiver_sigma_ps(params)
    except (model_params.ParamsError, model_run.ModelError) as error:
        sys.exit(f"lane: {error}")
    figures |= {"drift_fast_ps": model["drift_fast_ps"], "drift_slow_ps": model["drift_slow_ps"],
                "edge_slope_mv_per_ps": slope, "receiver_sigma_ps": sigma}

    if TRAINING_CASE not in records:
        sys.exit(f"lane: {TRAINING_CASE} gave no lane records, so the lane has no codes")
    reference = records[TRAINING_CASE][REFERENCE_LANE]
    if reference.failure != 0 or not reference.locked or reference.repaired:
        sys.exit(f"lane: reference lane {REFERENCE_LANE} did not train ({reference})")
    code = {"delay_code": reference.code, "trim_even": reference.trim_even,
            "trim_odd": reference.trim_odd}
    figures |= {"model_delay_code": reference.code, "model_trim_even": reference.trim_even,
                "model_trim_odd": reference.trim_odd}
    return figures, code


def tie(node, value):
    rail = "vdd_logic" if value else "0"
    return f"rtie_{node} {node} {rail} 100"


def bus(prefix, value, width):
    return [tie(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width)]


def t_launch():
    """Start of the first word at the launch flops, half a ck1g5 period before its edge."""
    first_edge = T_RESET + CK1G5_AFTER_RESET
    return UI * round((first_edge - 0.5 * WORD_1G5) / UI)


def aggressor_bits(t_end):
    return int(np.ceil((t_end - T_NEIGHBOURS) / UI)) + 2


def aggressor_pattern(part, index, count):
    """Bits of aggressor index; bit j's edge is centred on T_NEIGHBOURS + j * UI."""
    return np.roll(prbs.prbs7(count + 127), part["aggressors"] + 29 * index)[:count]


def stimuli(env, vdd, code, t_end, part):
    lines = []
    words = int(np.ceil(t_end / WORD_1G5)) + 2
    sent = np.roll(prbs.prbs7(8 * words + 127), -part["data"])[:8 * words]

    # launch flops load word m on ck1g5 edge m; their D changes half a period earlier
    for bit in range(8):
        # the flops' QN inverts, so the sources carry the complement
        values = 1 - sent[bit::8]
        text = stimulus.pwl(values, WORD_1G5, t_launch(), EDGE, 0.0, vdd)
        lines.append(f"vdq{bit} dq{bit}_src 0 {text}")
        lines.append(f"rdq{bit} dq{bit}_src dq{bit} 100")

    # aggressors, each its own PRBS phase, 20 ps edges behind 50 ohm
    count = aggressor_bits(t_end)
    for index, node in enumerate(AGGRESSORS):
        pattern = aggressor_pattern(part, index, count)
        text = stimulus.pwl(pattern, UI, T_NEIGHBOURS, EDGE, 0.0, vdd)
        lines.append(f"v{node} {node}_src 0 {text}")
        lines.append(f"r{node} {node}_src {node} 50")

    # sixteen neighbouring drivers on the tx die's supply
    for index in range(16):
        pattern = np.roll(prbs.prbs7(count + 127), part["neighbours"] + 7 * index)[:count]
        text = stimulus.pwl(pattern, UI, T_NEIGHBOURS, EDGE, 0.0, vdd)
        lines.append(f"vnb{index} nb{index}_src 0 {text}")
        lines.append(f"rnb{index} nb{index}_src nb{index} 100")
        lines.append(f"xnb{index} nb{index} vdd_die 0 neighbour")

    # codes from training, calibration off
    try:
        netlist = Path(env["netlist"]).read_text()
        lines.append(held_line(netlist, code["delay_code"]))
    except (OSError, HeldLineError) as error:
        sys.exit(f"lane: {error}")
    lines += bus("trime", code["trim_even"], 5)
    lines += bus("trimo", code["trim_odd"], 5)
    lines.append(tie("cal", 0))
    return sent, lines


def deck(env, lines, t_end, solver, name):
    include = [f".include {env['header']}", f".include {env['netlist']}"]
    include += [f".include {ROOT / path}" for path in LIBRARY]
    include.append(f".include {ROOT / 'benches/lane.sp'}")
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata {name}.dat " + " ".join(MEASURED),
        "quit",
        ".endc",
    ]
    return "\n".join(
        [f"* golane lane at {env['corner']}, {name}"]
        + include
        + [f".param period={PERIOD} trst={T_RESET} tramp={T_RAMP} edge={EDGE} tck={UI - EDGE / 2}"]
        + lines
        + [SOLVERS[solver][0], f".tran 1p {t_end:.9e} 0 {SOLVERS[solver][1]:.1e} uic"]
        + control
        + [".end", ""]
    )


@dataclass
class Run:
    name: str
    t_end: float
    sent: np.ndarray
    process: subprocess.Popen = None


def start(folder, env, name, text):
    try:
        return spice.start_run(folder, name, text)
    except spice.BenchError as error:
        sys.exit(f"lane: {error}")


def finish(folder, run):
    """Waits for one ngspice run and returns its waveforms; any sign of failure ends the bench.

    A run whose step collapsed can exit with code 0 and a short waveform, so the last time
    point is checked against the stop time as well as the log.
    """
    code = run.process.wait()
    log = (folder / f"{run.name}.log").read_text(errors="replace")
    marks = [mark for mark in FAILURE_MARKS if mark in log]
    if code != 0 or marks:
        sys.exit(f"lane: {run.name} failed (exit {code}; {', '.join(marks) or 'no mark'}), "
                 f"see {folder / run.name}.log")
    wave = spice.read_wrdata(folder / f"{run.name}.dat")
    reached = wave["time"][-1]
    if reached < run.t_end * (1 - 1e-6):
        sys.exit(f"lane: {run.name} stopped at {reached:.4e} s of {run.t_end:.4e} s, "
                 f"see {folder / run.name}.log")
    return wave


def launch_timing(t, ck1g5_tx, vdd):
    """The launch flops' inputs must change well away from the ck1g5 edges that load them."""
    launches = lane.rising_edges(t, ck1g5_tx, 0.5 * vdd)
    launches = launches[launches > T_RESET]
    changes = t_launch() + WORD_1G5 * np.arange(len(launches) + 2)
    nearest = np.min(np.abs(launches[:, None] - changes[None, :]), axis=1)
    if nearest.min() < 0.1 * WORD_1G5:
        sys.exit(f"lane: tx data changes {1e12 * nearest.min():.0f} ps from a ck1g5 edge")


@dataclass
class Part:
    wave: dict
    received: lane.Received
    segment: eye.Segment
    window: tuple
    bits_in_window: int


def analyse(run, wave, vdd, t_compare):
    t = wave["time"]
    launch_timing(t, wave["v(ck1g5_tx)"], vdd)

    # bits at the rx flops
    even = lane.flop_words(t, wave["v(ck1g5)"], [wave[f"v(fe{k})"] for k in range(4)],
                           vdd, t_compare, run.t_end)
    odd = lane.flop_words(t, wave["v(ck1g5)"], [wave[f"v(fo{k})"] for k in range(4)],
                          vdd, t_compare, run.t_end)
    received = lane.compare_lane(run.sent, even, odd,
                                 max_latency=len(run.sent) - 8 * len(even) - 1, min_bits=127)

    # the PRBS7 phase at the pad from a short fold with a latency search over a whole period,
    # ending with the window, then every compared bit at the pad, the first of them nearest
    # where the rx latency puts it
    window = (t_compare - RX_LATENCY_ALLOWANCE, run.t_end - RX_LATENCY_ALLOWANCE)
    t_probe = window[1] - (EYE_SEARCH + EYE_PROBE_BITS + 2) * UI
    probe = eye.eye(t, wave["v(pad_rx)"], wave["v(ref)"], UI, run.sent[:EYE_PROBE_BITS],
                    t_first=t_probe, search=range(EYE_SEARCH))
    first = received.latency
    centre = lane.prbs_time(t_probe + probe.centre, first, window[0], UI)
    bits = run.sent[first:first + received.bits]
    segment = eye.Segment(t, wave["v(pad_rx)"], wave["v(ref)"], bits, centre - 0.5 * UI)
    bits_in_window = int(round((window[1] - window[0]) / UI))
    return Part(wave, received, segment, window, bits_in_window)


def report(parts, code, vdd, cpu):
    errors = sum(part.received.errors for part in parts)
    bits = sum(part.received.bits for part in parts)
    opening = eye.fold([part.segment for part in parts], UI, search=range(-1, 2))

    # sampling offsets from each part's eye centre, averaged over the parts
    offsets = np.array([
        lane.sampling_offsets(part.wave["time"], part.wave["v(ckd)"], vdd,
                              part.segment.t_first + opening.centre, UI, APERTURE, *part.window)
        for part in parts])

    # data-mode energy over the compared windows: lane supplies, the detector path, and the
    # forwarded-clock path shared over 16 lanes
    def supply(part, name, into_node):
        t, wave = part.wave["time"], part.wave
        current = wave[f"i({name})"] if into_node else -wave[f"i({name})"]
        return energy.energy(t, current, vdd, *part.window)

    window_bits = sum(part.bits_in_window for part in parts)
    shares = {"tx data": ("vs_txd", True, 1.0), "rx data": ("vrxd", False, 1.0),
              "tx clock": ("vs_txc", True, 1 / 16), "rx clock": ("vrxc", False, 1 / 16),
              "detector": ("vpd", False, 1.0)}
    joules = {key: (sum(supply(part, name, into) for part in parts), share)
              for key, (name, into, share) in shares.items()}
    data_mode = energy.per_bit(joules, window_bits)
    detector = energy.per_bit({"detector": joules["detector"]}, window_bits)

    decisions = [lane.sign_balance(part.wave["time"], part.wave["v(decision)"],
                                   part.wave["v(clk_sc)"], vdd, *part.window) for part in parts]
    count = sum(n for _, n in decisions)
    balance = sum(share * n for share, n in decisions) / count
    ripple = max(lane.ripple(part.wave["time"], part.wave["v(vdd_die)"], *part.window)
                 for part in parts)
    settle = min(part.segment.t_first for part in parts) - T_NEIGHBOURS
    if settle < SETTLE:
        sys.exit(f"lane: the first compared bit reached the pad {1e9 * settle:.3f} ns after the "
                 f"neighbours started, less than {1e9 * SETTLE:.1f} ns")

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_height_mv = {1e3 * opening.height:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"energy_pj = {data_mode:.4f}")
    print(f"detector_energy_pj = {detector:.4f}")
    print(f"ripple_mv = {1e3 * ripple:.2f}")
    print(f"settle_ns = {1e9 * settle:.3f}")
    print(f"sign_balance = {balance:.3f}")
    print(f"sign_decisions = {count}")
    print(f"sampling_offset_even_ps = {1e12 * offsets[:, 0].mean():.2f}")
    print(f"sampling_offset_odd_ps = {1e12 * offsets[:, 1].mean():.2f}")
    for index, part in enumerate(parts):
        print(f"part{index}_errors = {part.received.errors}")
        print(f"part{index}_bits = {part.received.bits}")
        print(f"part{index}_latency_bits = {part.received.latency}")
        print(f"part{index}_even_first = {int(part.received.even_first)}")
    print(f"delay_code = {code['delay_code']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / bits:.2f}")


def model_agreement(folder, runs, parts):
    """The model's eye at the sampler input on the bits and aggressor bits that the transistor
    runs sent, against the transistor lane's eye.

    The model's line starts each stream at its own launch. Each part's own bits are first
    placed alone, and the time between the model's eye centre and the transistor part's gives
    the lane's launch, from which the neighbours' bits are placed as the part sent them. The
    model's neighbour response runs from its driver's input, the bench's from a source behind
    50 ohm at the trace, so the neighbours' edges arrive a driver delay apart in the two.
    """
    params = folder / "params"
    ui_ps = 1e12 * UI
    try:
        program = model_eye.build(folder / "model_eye")
        peak_ps = model_eye.pulse_peak_ps(params)
        vref = 1e-3 * model_params.read(params)[0]["vref_mv"]
        segments, launches = [], []
        for index, (run, part, setting) in enumerate(zip(runs, parts, PARTS)):
            first, count = part.received.latency, part.received.bits
            bits = run.sent[first:first + count]
            span = ((first - 3) * ui_ps + peak_ps, (first + count + 3) * ui_ps + peak_ps)
            t_first = 1e-12 * (first * ui_ps + peak_ps) - 0.5 * UI

            def segment(streams, name):
                t, v = model_eye.line_voltage(program, params, streams, *span, folder / "model_eye",
                                              name)
                return eye.Segment(1e-12 * t, 1e-3 * v, vref, bits, t_first)

            own = model_eye.Stream("own", 0.0, run.sent)
            alone = eye.fold([segment([own], f"part{index}_alone")], UI, search=range(-1, 2))
            lane_centre = part.segment.t_first + eye.fold([part.segment], UI,
                                                          search=range(-1, 2)).centre
            launch = lane_centre - (t_first + alone.centre)
            launches.append(launch)

            count_aggressor = aggressor_bits(run.t_end)
            neighbours = [model_eye.Stream(name, 1e12 * (T_NEIGHBOURS - launch),
                                           aggressor_pattern(setting, k, count_aggressor))
                          for k, name in enumerate(("left", "right"))]
            segments.append(segment([own, *neighbours], f"part{index}"))
        model = eye.fold(segments, UI, search=range(-1, 2))
        transistors = eye.fold([part.segment for part in parts], UI, search=range(-1, 2))
    except (model_eye.ModelEyeError, model_params.ParamsError, ValueError) as error:
        sys.exit(f"lane: model eye: {error}")
    if not transistors.width_ui > 0:
        sys.exit("lane: the transistor eye is closed, so the model has nothing to compare with")

    print(f"model_eye_height_mv = {1e3 * model.height:.2f}")
    print(f"model_eye_width_ui = {model.width_ui:.4f}")
    print(f"eye_width_error_pct = {100 * (model.width_ui / transistors.width_ui - 1):.2f}")
    for index, launch in enumerate(launches):
        print(f"part{index}_model_launch_ns = {1e9 * launch:.4f}")


def timing():
    """Start of the compared words at the rx flops, and the stop time of a lane process."""
    t_compare = T_NEIGHBOURS + SETTLE + RX_LATENCY_ALLOWANCE
    return t_compare, t_compare + COMPARED_CYCLES * WORD_1G5 + 0.4e-9


def lane_run(env, vdd, folder, code):
    t_compare, t_end = timing()

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    runs = []
    for index, part in enumerate(PARTS):
        sent, lines = stimuli(env, vdd, code, t_end, part)
        run = Run(f"lane{index}", t_end, sent)
        run.process = start(folder, env, run.name, deck(env, lines, t_end, "fast", run.name))
        runs.append(run)
    # both processes end before either is judged, so that a failure leaves none running
    for run in runs:
        run.process.wait()
    waves = [finish(folder, run) for run in runs]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    parts = [analyse(run, wave, vdd, t_compare) for run, wave in zip(runs, waves)]
    report(parts, code, vdd, cpu)
    model_agreement(folder, runs, parts)


def fidelity_run(env, vdd, folder, code):
    """The first nanoseconds of part 0 with the fast solver and with the reference one."""
    sent, lines = stimuli(env, vdd, code, FIDELITY_STOP, PARTS[0])
    runs = []
    for solver in SOLVERS:
        run = Run(f"fidelity_{solver}", FIDELITY_STOP, sent)
        run.process = start(folder, env, run.name, deck(env, lines, FIDELITY_STOP, solver, run.name))
        runs.append(run)
    for run in runs:
        run.process.wait()
    fast, reference = (finish(folder, run) for run in runs)

    # after the supplies and the clock path have started
    t_from = T_NEIGHBOURS
    differences = {
        "ckd_ps": lane.crossing_difference(fast["time"], fast["v(ckd)"], reference["time"],
                                           reference["v(ckd)"], 0.5 * vdd, t_from),
        "pad_ps": lane.crossing_difference(fast["time"], fast["v(pad_rx)"], reference["time"],
                                           reference["v(pad_rx)"], 0.25 * vdd, t_from),
    }
    levels = {
        "pad_level_mv": lane.level_difference(fast["time"], fast["v(pad_rx)"], reference["time"],
                                              reference["v(pad_rx)"], 0.25 * vdd, t_from),
        "supply_mv": lane.largest_difference(fast["time"], fast["v(vdd_die)"], reference["time"],
                                             reference["v(vdd_die)"], t_from),
    }
    for name, value in differences.items():
        print(f"fidelity_{name} = {1e12 * value:.3f}")
    for name, value in levels.items():
        print(f"fidelity_{name} = {1e3 * value:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true",
                        help="the model bench: block runs and the model's cases only")
    parser.add_argument("--fidelity", action="store_true",
                        help="compare the fast solver with the reference on the first 4 ns")
    options = parser.parse_args()

    env = corner()
    vdd = float(env["vdd"])
    folder = Path(env["dir"]).resolve()
    code = model_stage(env, folder, quiet=not options.model)
    if options.model:
        return
    if options.fidelity:
        fidelity_run(env, vdd, folder, code)
    else:
        lane_run(env, vdd, folder, code)


if __name__ == "__main__":
    main()
