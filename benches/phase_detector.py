#!/usr/bin/env python3
"""Phase detector bench: the detector's zero crossing against the samplers' own pass range.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner. The forwarded
clock runs slightly slower than the data, so the clock phase walks through more than one UI
while PRBS7 crosses the channel. Two ngspice processes run side by side, one for each start
phase of rx_divider, and so of the word clock, after a short pump-only run that finds the
level of the pump's bias.
"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import detector, energy, prbs, spice, stimulus  # noqa: E402
from golane.codes import MIDDLE_TRIM, thermometer  # noqa: E402

UI = 1.0 / 12e9
EDGE = 25e-12
SWING = 0.35

# timing. the clock period is 2 UI plus DRIFT, so the phase walks DRIFT a ckd period; the
# detector and the samplers are judged after SETTLE. The walk covers 1.5 UI, so whatever the
# start phase the detector's zero has a quarter of a UI of walk on both sides somewhere
T_RAMP = 0.1e-9
T_RESET = 5 * UI
T_DATA = 4 * UI
SETTLE = 3.0e-9
WORDS = 12
WORD = 16 * UI
SWEEP_UI = 1.5
DRIFT = SWEEP_UI * UI / (8 * WORDS)
T_END = SETTLE + WORDS * WORD + 0.2e-9

# phases within this many UI of the detector's zero are the loop's tracking range
TRACKING = 0.25

# middle of the delay line's range
DELAY_CODE = 47

# each process starts its data at another PRBS7 phase, so that the samplers meet other
# patterns at each clock phase; the second releases rx_divider one ckd period later
RUNS = (
    {"name": "word0", "data": 0, "reset": T_RESET},
    {"name": "word1", "data": 61, "reset": T_RESET + 2 * UI},
)

# trapezoidal integration at reltol 5e-4 with a 2 ps largest step, as the lane runs
SOLVER = ".options method=trap reltol=5e-4 minbreak=0.1p rshunt=1e9 klu"
MAX_STEP = 2e-12

LIBRARY = [
    "benches/lib/channel.sp",
    "benches/lib/aggressor.sp",
    "benches/lib/clock_fanout.sp",
    "benches/lib/detector_logic.sp",
]

MEASURED = [
    "v(ckd)", "v(ckdb)", "v(qe)", "v(qo)", "v(up)", "v(dn)", "v(vup)", "v(vdn)",
    "v(clk_sc)", "v(sign)", "v(pad_rx)", "v(ref)", "v(din_pd)", "v(ckp)", "v(ckpb)",
    "v(xpd.qr)", "v(xpd.qf)", "v(xpd.lck)", "i(vpd)",
]

FAILURE_MARKS = spice.FAILURE_MARKS

NETLIST = """
* the deserialiser as a load: its shift-clock and load-clock inverters and its first pass gate.
* the whole block would add 280 devices that nothing here reads
.subckt deserializer_input din ck ck1g5 vdd vss
Nsp sck ck vdd vdd pmos_rvt nfin=2
Nsn sck ck vss vss nmos_rvt nfin=2
Nlp lck ck1g5 vdd vdd pmos_rvt nfin=2
Nln lck ck1g5 vss vss nmos_rvt nfin=2
Ngn din sck stage vss nmos_rvt nfin=1
Ngp din ck stage vdd pmos_rvt nfin=1
Nmp latch stage vdd vdd pmos_rvt nfin=1
Nmn latch stage vss vss nmos_rvt nfin=1
cw_sck sck vss {0.15f*wire}
cw_lck lck vss {0.15f*wire}
cw_stage stage vss {0.15f*wire}
cw_latch latch vss {0.15f*wire}
.ends deserializer_input
* supplies, ramped from zero because the operating point of the kit flip-flops does not converge
.ic v(ref)={vdd/4}
vrx vdd_rx 0 pwl(0 0 {tramp} {vdd})
vpd vdd_pd 0 pwl(0 0 {tramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vtx vdd_tx 0 {vdd}

* forwarded clock, 350 mV at the pad from 50 ohm, 25 ps edges, 2 ui plus drift a period
vck ck_src 0 pulse(0 {2*swing} {tck} {edge} {edge} {period/2-edge} {period})
rck ck_src padc_rx 50
xpadc padc_rx vdd_rx 0 pad
xtermc padc_rx vdd_rx 0 rx_termination

* data from 50 ohm through the tx pad and the coupled trace, aggressors quiet behind 50 ohm
rdata data_src pad_tx 50
xpadtx pad_tx vdd_tx 0 pad
xch agd_a pad_tx agd_b agd_af pad_rx agd_bf channel
raga agd_a 0 50
ragb agd_b 0 50
xfara agd_af 0 aggressor_end
xfarb agd_bf 0 aggressor_end
xpadrx pad_rx vdd_rx 0 pad
xterm pad_rx vdd_rx 0 rx_termination

* reference through 1 kohm
vrefsrc ref_src 0 {vdd/4}
rref ref_src ref 1k
cref ref 0 2p

* reset of the rx, through a kit buffer
vrst rst_src 0 pwl(0 {vdd} {trst-edge/2} {vdd} {trst+edge/2} 0)
rrst rst_src rst_in 100
xrstrx 0 vdd_logic rst_in rst_rx BUFx2_ASAP7_75t_R

* clock receiver with 17 more lanes' inputs, the lane's delay line at a fixed code
xckrx padc_rx ck_rx ckb_rx vdd_rx 0 clock_receiver
xfan ck_rx ckb_rx vdd_load 0 clock_fanout
xdl ck_rx ckb_rx u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32
+ u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48
+ u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 u64
+ u65 u66 u67 u68 u69 u70 u71 u72 u73 u74 u75 u76 u77 u78 u79 u80
+ u81 u82 u83 u84 u85 u86 u87 u88 u89 u90 u91 u92 u93 u94
+ ckd ckdb vdd_rx 0 delay_line

* samplers straight from ckd and ckdb, the divider, and the deserialisers' input stages
xse pad_rx ref ckd cal trime0 trime1 trime2 trime3 trime4 qe vdd_rx 0 sampler
xso pad_rx ref ckdb cal trimo0 trimo1 trimo2 trimo3 trimo4 qo vdd_rx 0 sampler
xdiv ckd ckdb rst_rx ck3 ck3b ck1g5 vdd_rx 0 rx_divider
xdese qe ckd ck1g5 vdd_rx 0 deserializer_input
xdeso qo ckdb ck1g5 vdd_rx 0 deserializer_input

* detector path on its own supply, on whenever the rx is out of reset
xdeton 0 vdd_logic rst_rx detector_on INVx1_ASAP7_75t_R
xdrx pad_rx ref detector_on din_pd vdd_pd 0 data_receiver
xcopy ckd ckdb detector_on ckp ckpb vdd_pd 0 receiver_copy
xpd din_pd ckp ckpb en_pd phase up dn vdd_pd 0 phase_detector
xcp up dn rst_cp vup vdn vdd_pd 0 charge_pump
xsc vup vdn clk_sc sign vdd_pd 0 sign_comparator
xsignld 0 vdd_logic sign signn INVx1_ASAP7_75t_R
xwords ckd ck3 ck1g5 detector_on phase en_pd clk_sc rst_cp vdd_logic 0 detector_logic
"""


def corner():
    try:
        return spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST"])
    except spice.BenchError as error:
        sys.exit(f"phase_detector: {error}")


def tie(node, value):
    rail = "vdd_logic" if value else "0"
    return f"rtie_{node} {node} {rail} 100"


def bus(prefix, value, width):
    return [tie(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width)]


def data_bits(offset):
    count = int(np.ceil((T_END - T_DATA) / UI)) + 2
    return np.roll(prbs.prbs7(count + 127), -offset)[:count]


# the pump's switched-capacitor bias settles over about 10 ns, longer than the rest of the
# bench needs, so a pump-only run of BIAS_WORDS words at the corner finds its level and the
# sweep starts from it, as in a link that has run since reset. rst is driven through an
# inverter, so its source is low for the 2 UI of each word's reset
BIAS_WORDS = 30
BIAS_DECK = """
vrst rst_src 0 pulse({vdd} 0 0 20p 20p {2*ui-20p} {16*ui})
rrst rst_src rst_in 100
xrst 0 vdd_pd rst_in rst_cp INVx2_ASAP7_75t_R
vpd vdd_pd 0 {vdd}
rup up 0 100
rdn dn 0 100
xcp up dn rst_cp vup vdn vdd_pd 0 charge_pump
xsc vup vdn 0 sign vdd_pd 0 sign_comparator
"""


def bias_deck(env):
    include = [f".include {env['header']}", f".include {env['netlist']}"]
    stop = BIAS_WORDS * WORD
    return "\n".join(
        [f"* golane charge pump bias at {env['corner']}"]
        + include
        + [f".param ui={UI:.9e}", BIAS_DECK, SOLVER, f".tran 1p {stop:.9e} 0 {MAX_STEP:.1e} uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
           "wrdata bias.dat v(xcp.bias) v(xcp.biasf)", "quit", ".endc", ".end", ""])


def bias_levels(wave):
    """Mean levels of the pump's bias nodes over the last two words of the pump-only run."""
    t = wave["time"]
    last = t >= t[-1] - 2 * WORD
    return {node: float(wave[f"v(xcp.{node})"][last].mean()) for node in ("bias", "biasf")}


def deck(env, run, vdd, bias):
    bits = data_bits(run["data"])
    source = stimulus.pwl(bits, UI, T_DATA, EDGE, 0.0, 2 * SWING)
    include = [f".include {env['header']}", f".include {env['netlist']}"]
    include += [f".include {ROOT / path}" for path in LIBRARY]
    lines = [f"vdata data_src 0 {source}",
             f".ic v(xcp.bias)={bias['bias']:.6f} v(xcp.biasf)={bias['biasf']:.6f}"]
    lines += [tie(pin, on) for pin, on in thermometer(DELAY_CODE)]
    lines += bus("trime", MIDDLE_TRIM, 5)
    lines += bus("trimo", MIDDLE_TRIM, 5)
    lines.append(tie("cal", 0))
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata {run['name']}.dat " + " ".join(MEASURED),
        "quit",
        ".endc",
    ]
    period = 2 * UI + DRIFT
    return bits, "\n".join(
        [f"* golane phase detector sweep at {env['corner']}, {run['name']}"]
        + include
        + [f".param period={period:.9e} tck={UI:.9e} edge={EDGE} swing={SWING} "
           f"tramp={T_RAMP} trst={run['reset']:.9e}"]
        + [NETLIST]
        + lines
        + [SOLVER, f".tran 1p {T_END:.9e} 0 {MAX_STEP:.1e} uic"]
        + control
        + [".end", ""]
    )


def start(folder, name, text):
    try:
        return spice.start_run(folder, name, text)
    except spice.BenchError as error:
        sys.exit(f"phase_detector: {error}")


def finish(folder, name, process, stop=T_END):
    """Waveforms of one run; an error in the log or a run that stopped short ends the bench."""
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    marks = [mark for mark in FAILURE_MARKS if mark in log]
    if code != 0 or marks:
        sys.exit(f"phase_detector: {name} failed (exit {code}; {', '.join(marks) or 'no mark'}), "
                 f"see {folder / name}.log")
    wave = spice.read_wrdata(folder / f"{name}.dat")
    if wave["time"][-1] < stop * (1 - 1e-6):
        sys.exit(f"phase_detector: {name} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return wave


def analyse(waves, sent, vdd):
    """Figures of the two runs: pass range from both, zero crossing and gain of each."""
    grid = detector.Grid(T_DATA, UI)
    decisions = []
    results = {}
    overlaps = 0
    overlaps_sweep = 0
    joules = 0.0
    for run in RUNS:
        name = run["name"]
        wave = waves[name]
        t = wave["time"]
        decisions.append(detector.decisions(t, wave["v(ckd)"], wave["v(ckdb)"], wave["v(qe)"],
                                            wave["v(qo)"], vdd, SETTLE, sent[name], grid))
        found = detector.words(t, wave["v(ckd)"], wave["v(dn)"], wave["v(vup)"], wave["v(vdn)"],
                               wave["v(clk_sc)"], vdd, SETTLE, grid)
        results[name] = detector.zero_crossing(found, UI)

        # overlaps within the tracking range, where the loop holds the clock. Half a UI from
        # the zero, UP lasts a whole UI and touches the DN before it by design
        times = detector.overlaps(t, wave["v(up)"], wave["v(dn)"], 0.5 * vdd, SETTLE)
        if times.size:
            phases = detector.phase_at(t, wave["v(ckd)"], vdd, grid, times)
            near = np.abs(detector.wrap(phases - results[name].zero)) <= TRACKING
            overlaps += int(near.sum())
            overlaps_sweep += int(times.size)
        joules += energy.energy(t, -wave["i(vpd)"], vdd, SETTLE, T_END)
    passing = detector.pass_range(decisions)

    # positive offset: the detector's zero lies after the pass range's centre, so it locks late
    offsets = {name: 1e12 * UI * float(detector.wrap(found.zero - passing.centre))
               for name, found in results.items()}
    bits = len(RUNS) * int(round((T_END - SETTLE) / UI))
    figures = {"offset_ps": max(offsets.values(), key=abs)}
    for index, run in enumerate(RUNS):
        found = results[run["name"]]
        figures[f"offset_word_phase{index}_ps"] = offsets[run["name"]]
        figures[f"gain_word_phase{index}_mv_per_ps"] = 1e-9 * found.gain_word
        figures[f"words_fitted_word_phase{index}"] = found.words
    figures["gain_mv_per_ps"] = 1e-9 * detector.pooled_gain(results.values(), UI)
    figures["overlaps"] = overlaps
    figures["overlaps_whole_sweep"] = overlaps_sweep
    figures["pass_early_ps"] = 1e12 * UI * (passing.early % 1.0)
    figures["pass_late_ps"] = 1e12 * UI * (passing.late % 1.0)
    figures["pass_width_ui"] = passing.width
    figures["pass_edge_resolution_ps"] = 1e12 * UI * passing.resolution
    figures["decisions"] = passing.count
    figures["detector_energy_pj"] = energy.per_bit({"detector": (joules, 1.0)}, bits)
    return figures


def main():
    env = corner()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    process = start(folder, "bias", bias_deck(env))
    bias = bias_levels(finish(folder, "bias", process, BIAS_WORDS * WORD))

    processes = []
    sent = {}
    for run in RUNS:
        bits, text = deck(env, run, vdd, bias)
        sent[run["name"]] = bits
        processes.append((run["name"], start(folder, run["name"], text)))
    # both processes end before either is judged, so that a failure leaves none running
    for _, process in processes:
        process.wait()
    waves = {name: finish(folder, name, process) for name, process in processes}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    try:
        figures = analyse(waves, sent, vdd)
    except detector.DetectorError as error:
        sys.exit(f"phase_detector: {error}")
    print(f"pump_bias_v = {bias['bias']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
