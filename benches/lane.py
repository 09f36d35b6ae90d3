#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor slice, pads and coupled channel at one corner.

Run by signoff as a command bench (SIGNOFF_* in the environment) or by `make lane`.
"""

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import energy, eye, lane, prbs, spice, stimulus  # noqa: E402
UI = 1.0 / 12e9
PERIOD = 2 * UI
WORD_1G5 = 8 * UI

# bench timing; every source edge sits on one UI grid so that ngspice's breakpoints coincide
T_RAMP = 0.1e-9
T_RESET = 5 * UI
T_NEIGHBOURS = 6 * UI
SETTLE = 5.0e-9
COMPARED_CYCLES = 33
RX_LATENCY_ALLOWANCE = 1.5e-9
EDGE = 20e-12

# solver: edges on one grid meet as breakpoints a rounding apart, which minbreak merges. KLU is
# three times faster than ngspice's default solver here but stops on a singular matrix where a
# stacked node floats, so every node gets 1 Gohm to ground (0.7 nA, far below any figure). If
# the step still collapses, the run is repeated once at a tighter tolerance.
T_STEP = 4e-12
TOLERANCES = (2e-4, 1e-4)
OPTIONS = ".options method=gear reltol={reltol} minbreak=0.1p rshunt=1e9 klu"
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
    "benches/lib/detector_logic.sp",
]

MEASURED = [
    "v(pad_rx)", "v(ref)", "v(ck1g5)", "v(ck1g5_tx)", "v(ckd)", "v(vdd_die)",
    "v(fe0)", "v(fe1)", "v(fe2)", "v(fe3)", "v(fo0)", "v(fo1)", "v(fo2)", "v(fo3)",
    "v(sign)", "v(clk_sc)",
    "i(vs_txd)", "i(vs_txc)", "i(vrxd)", "i(vrxc)", "i(vpd)",
]


def corner():
    names = ["CORNER", "VDD", "DIR", "HEADER", "NETLIST"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        sys.exit("lane: SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set")
    return {n.lower(): os.environ["SIGNOFF_" + n] for n in names}


def codes(name):
    table = tomllib.loads((ROOT / "benches/lane_codes.toml").read_text())
    if name not in table:
        sys.exit(f"lane: no codes for corner {name} in benches/lane_codes.toml")
    entry = dict(table[name])
    for key in ("delay_code", "trim_even", "trim_odd"):
        if key not in entry:
            sys.exit(f"lane: corner {name} lacks {key}")
    # the code procedure (scripts/lane_codes.py) runs the lane at its own start code
    if os.environ.get("LANE_DELAY_CODE"):
        entry["delay_code"] = int(os.environ["LANE_DELAY_CODE"])
    return entry


def tie(node, value):
    rail = "vdd_logic" if value else "0"
    return f"rtie_{node} {node} {rail} 100"


def bus(prefix, value, width):
    return [tie(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width)]


def t_launch(vdd):
    """Start of the first word at the launch flops, half a ck1g5 period before its edge."""
    first_edge = T_RESET + CK1G5_AFTER_RESET
    return UI * round((first_edge - 0.5 * WORD_1G5) / UI)


def stimuli(vdd, code, t_end):
    lines = []
    words = int(np.ceil(t_end / WORD_1G5)) + 2
    sent = prbs.prbs7(8 * words)

    # launch flops load word m on ck1g5 edge m; their D changes half a period earlier
    for bit in range(8):
        # the flops' QN inverts, so the sources carry the complement
        values = 1 - sent[bit::8]
        text = stimulus.pwl(values, WORD_1G5, t_launch(vdd), EDGE, 0.0, vdd)
        lines.append(f"vdq{bit} dq{bit}_src 0 {text}")
        lines.append(f"rdq{bit} dq{bit}_src dq{bit} 100")

    # aggressors, each its own PRBS phase, 20 ps edges behind 50 ohm
    count = int(np.ceil((t_end - T_NEIGHBOURS) / UI)) + 2
    for index, node in enumerate(["agd_a", "agd_b", "agc_a", "agc_b"]):
        pattern = np.roll(prbs.prbs7(count + 127), 17 + 29 * index)[:count]
        text = stimulus.pwl(pattern, UI, T_NEIGHBOURS, EDGE, 0.0, vdd)
        lines.append(f"v{node} {node}_src 0 {text}")
        lines.append(f"r{node} {node}_src {node} 50")

    # sixteen neighbouring drivers on the tx die's supply
    for index in range(16):
        pattern = np.roll(prbs.prbs7(count + 127), 5 + 7 * index)[:count]
        text = stimulus.pwl(pattern, UI, T_NEIGHBOURS, EDGE, 0.0, vdd)
        lines.append(f"vnb{index} nb{index}_src 0 {text}")
        lines.append(f"rnb{index} nb{index}_src nb{index} 100")
        lines.append(f"xnb{index} nb{index} vdd_die 0 neighbour")

    # codes from training, calibration off, detector in training
    lines += bus("code", code["delay_code"], 7)
    lines += bus("trime", code["trim_even"], 5)
    lines += bus("trimo", code["trim_odd"], 5)
    lines.append(tie("cal", 0))
    lines.append(tie("train", 1))
    return sent, lines


def deck(env, sent_lines, t_end, reltol):
    include = [f".include {env['header']}", f".include {env['netlist']}"]
    include += [f".include {ROOT / path}" for path in LIBRARY]
    include.append(f".include {ROOT / 'benches/lane.sp'}")
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "wrdata lane.dat " + " ".join(MEASURED),
        "quit",
        ".endc",
    ]
    return "\n".join(
        [f"* golane lane at {env['corner']}"]
        + include
        + [f".param period={PERIOD} trst={T_RESET} tramp={T_RAMP} edge={EDGE} tck={UI - EDGE / 2}"]
        + sent_lines
        + [OPTIONS.format(reltol=reltol), f".tran 1p {t_end:.4e} 0 {T_STEP:.1e} uic"]
        + control
        + [".end", ""]
    )


def simulate(folder, text):
    """Run one deck; returns the words of the log that mark a failed run, none when it ran."""
    (folder / "lane.sp").write_text(text)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    with open(folder / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "lane.log").read_text(errors="replace")
    failed = [m for m in ("Error", "error:", "aborted", "Timestep too small", "singular matrix")
              if m in log_text]
    if result.returncode != 0:
        failed.append(f"exit {result.returncode}")
    return failed


def main():
    env = corner()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    code = codes(env["corner"])

    t_compare = T_NEIGHBOURS + SETTLE + RX_LATENCY_ALLOWANCE
    t_end = t_compare + COMPARED_CYCLES * WORD_1G5 + 0.3e-9
    sent, lines = stimuli(vdd, code, t_end)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for attempt, reltol in enumerate(TOLERANCES):
        failed = simulate(folder, deck(env, lines, t_end, reltol))
        if not failed:
            break
        (folder / f"lane.failed{attempt}.log").write_text((folder / "lane.log").read_text())
        print(f"lane: run at reltol {reltol} failed ({', '.join(failed)})", file=sys.stderr)
    else:
        sys.exit(f"lane: ngspice failed at every tolerance; see {folder}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    wave = spice.read_wrdata(folder / "lane.dat")
    t = wave["time"]
    if t[-1] < 0.999 * t_end:
        sys.exit(f"lane: simulation stopped at {t[-1]:.3e} s of {t_end:.3e} s")

    # the launch flops' inputs must change well away from the ck1g5 edges that load them
    launches = lane.rising_edges(t, wave["v(ck1g5_tx)"], 0.5 * vdd)
    launches = launches[launches > T_RESET]
    changes = t_launch(vdd) + WORD_1G5 * np.arange(len(launches) + 2)
    nearest = np.min(np.abs(launches[:, None] - changes[None, :]), axis=1)
    if nearest.min() < 0.1 * WORD_1G5:
        sys.exit(f"lane: tx data changes {1e12 * nearest.min():.0f} ps from a ck1g5 edge")

    # bits at the rx flops
    even = lane.flop_words(t, wave["v(ck1g5)"], [wave[f"v(fe{k})"] for k in range(4)],
                           vdd, t_compare, t_end)
    odd = lane.flop_words(t, wave["v(ck1g5)"], [wave[f"v(fo{k})"] for k in range(4)],
                          vdd, t_compare, t_end)
    received = lane.compare_lane(sent, even, odd, max_latency=len(sent) - 8 * len(even) - 1,
                                 min_bits=254)

    # eye at the sampler input over the compared span; PRBS7 repeats every 127 bits, so a
    # latency search over 130 bits finds the alignment without knowing the delay
    t_window = (t_compare - RX_LATENCY_ALLOWANCE, t_end - RX_LATENCY_ALLOWANCE)
    span = int((t_window[1] - t_window[0]) / UI) - EYE_SEARCH - 2
    opening = eye.eye(t, wave["v(pad_rx)"], wave["v(ref)"], UI, sent[:span],
                      t_first=t_window[0], search=range(EYE_SEARCH))
    centre = t_window[0] + opening.centre
    offsets = lane.sampling_offsets(t, wave["v(ckd)"], vdd, centre, UI, APERTURE, *t_window)

    # data-mode energy: lane supplies, the forwarded-clock path shared over 16 lanes
    def supply(name, into_node):
        current = wave[f"i({name})"] if into_node else -wave[f"i({name})"]
        return energy.energy(t, current, vdd, *t_window)

    bits_in_window = int(round((t_window[1] - t_window[0]) / UI))
    data_mode = energy.per_bit(
        {"tx data": (supply("vs_txd", True), 1.0), "rx data": (supply("vrxd", False), 1.0),
         "tx clock": (supply("vs_txc", True), 1 / 16),
         "rx clock": (supply("vrxc", False), 1 / 16)}, bits_in_window)
    training = energy.per_bit({"detector": (supply("vpd", False), 1.0)}, bits_in_window)

    balance, decisions = lane.sign_balance(t, wave["v(sign)"], wave["v(clk_sc)"], vdd,
                                           *t_window)
    ripple = lane.ripple(t, wave["v(vdd_die)"], *t_window)

    print(f"errors = {received.errors}")
    print(f"bits = {received.bits}")
    print(f"eye_height_mv = {1e3 * opening.height:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"energy_pj = {data_mode:.4f}")
    print(f"training_energy_pj = {training:.4f}")
    print(f"ripple_mv = {1e3 * ripple:.2f}")
    print(f"sign_balance = {balance:.3f}")
    print(f"sign_decisions = {decisions}")
    print(f"sampling_offset_even_ps = {1e12 * offsets[0]:.2f}")
    print(f"sampling_offset_odd_ps = {1e12 * offsets[1]:.2f}")
    print(f"latency_bits = {received.latency}")
    print(f"even_first = {int(received.even_first)}")
    print(f"delay_code = {code['delay_code']}")
    print(f"reltol = {reltol:g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / received.bits:.2f}")


if __name__ == "__main__":
    main()
