#!/usr/bin/env python3
"""Phase detector bench: the detector's zero crossing against the eye centre at the sampler input.

Run by signoff as a command bench (SIGNOFF_* in the environment) at one corner. The clock is
held at three fixed phases near the detector's zero, each for one period of the bench's pattern
in a run of its own after its own settle, the three side by side; short runs before them, one at
a time, find the pump's bias, the channel's delay, the clock's phase and word timing, and the
samplers' aperture.
"""

import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import detector, energy, prbs, spice, stimulus  # noqa: E402
from golane.codes import MIDDLE_TRIM  # noqa: E402
from golane.held_line import HeldLineError, held_line  # noqa: E402

UI = 1.0 / 12e9
PERIOD = 2 * UI
WORD = 16 * UI
EDGE = 25e-12
SWING = 0.35
T_RAMP = 0.1e-9
T_RESET = 5 * UI

# middle of the delay line's range
DELAY_CODE = 47

# PRBS7 with one more zero in its longest run of zeros, so that a period is eight words and
# every word of a point meets the same bits at every point. The word boundary sits inside the
# run of seven zeros, where a point's phase and word phase change without moving an edge
PATTERN = np.concatenate([[0], prbs.prbs7(127)]).astype(np.uint8)
POINT_WORDS = len(PATTERN) // 16

# the three points: ckd's phase from the nominal lock, and the word phase. Word phase 1 starts
# its words one bit later in the pattern, so it accepts the transitions that word phase 0
# leaves out and moves every word's end by one UI
POINTS = ((-0.12, 0), (0.0, 1), (0.12, 0))
FIRST_BIT = {0: 3, 1: 4}

# a placement guess; the measured aperture replaces it in every figure
APERTURE_GUESS = 10e-12

# trapezoidal integration at reltol 5e-4 with a 2 ps largest step, as the lane runs; larger
# steps stopped with a time step too small
SOLVER = ".options method=trap reltol=5e-4 minbreak=0.1p rshunt=1e9 klu"
MAX_STEP = 2e-12

# the aperture runs take gear and a 1 ps largest step: at a clock's falling edge, where the
# sampler resets, trapezoidal integration and gear at 2 ps each stopped a run with a time step
# too small
APERTURE_SOLVER = SOLVER.replace("trap", "gear")
APERTURE_STEP = 1e-12

LIBRARY = [
    "benches/lib/channel.sp",
    "benches/lib/aggressor.sp",
    "benches/lib/clock_fanout.sp",
]

FAILURE_MARKS = spice.FAILURE_MARKS

# CPU seconds of each kind of run
CPU = {}

# the samplers and deserialisers as the loads they put on pad_rx, ref, ckd, ckdb and ck1g5;
# the samplers' aperture comes from runs of the whole sampler, so their regeneration, latch,
# select and trim logic, which load nothing the detector sees, stay out of the point runs
LOADS = """
.subckt sampler_input in ref ck vdd vss
Nckp ckn ck vdd vdd pmos_rvt nfin=16
Nckn ckn ck vss vss nmos_rvt nfin=12
Ntail tail ckn vdd vdd pmos_rvt nfin=64
Nsin gin vdd in vss nmos_slvt nfin=16
Nscal gin vss ref vss nmos_slvt nfin=16
Nsref gref vdd ref vss nmos_slvt nfin=16
Nsdum gref vss ref vss nmos_slvt nfin=16
Nin xn gin tail vdd pmos_lvt nfin=30 $ pair and trim segments on at the middle code
Nref xp gref tail vdd pmos_lvt nfin=30
Nino xn gin sno vdd pmos_lvt nfin=16 $ trim segments off at the middle code
Nrefo xp gref spo vdd pmos_lvt nfin=16
Nrxn xn ckn vss vss nmos_rvt nfin=8 $ the pair's reset and the regeneration's on ckn
Nrxp xp ckn vss vss nmos_rvt nfin=8
cw_ckn ckn vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_gin gin vss {0.15f*wire}
cw_gref gref vss {0.15f*wire}
cw_xn xn vss {0.15f*wire}
cw_xp xp vss {0.15f*wire}
.ends sampler_input
.subckt deserializer_clocks ck ck1g5 vdd vss
Nsp sck ck vdd vdd pmos_rvt nfin=2
Nsn sck ck vss vss nmos_rvt nfin=2
Nlp lck ck1g5 vdd vdd pmos_rvt nfin=2
Nln lck ck1g5 vss vss nmos_rvt nfin=2
cw_sck sck vss {0.15f*wire}
cw_lck lck vss {0.15f*wire}
.ends deserializer_clocks
"""

CLOCK_INPUT = """
* forwarded clock, 350 mV at the pad from 50 ohm, 25 ps edges
vck ck_src 0 pulse(0 {2*swing} {ui} {edge} {edge} {ui-edge} {2*ui})
rck ck_src padc_rx 50
xpadc padc_rx vdd_rx 0 pad
xtermc padc_rx vdd_rx 0 rx_termination
"""

CLOCK = """
* supplies, ramped from zero because the operating point of the kit flip-flops does not converge
.ic v(ref)={vdd/4}
vrx vdd_rx 0 pwl(0 0 {tramp} {vdd})
vpd vdd_pd 0 pwl(0 0 {tramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vtx vdd_tx 0 {vdd}
""" + CLOCK_INPUT + """
* receiving pad, and the reference through 1 kohm
xpadrx pad_rx vdd_rx 0 pad
xterm pad_rx vdd_rx 0 rx_termination
vrefsrc ref_src 0 {vdd/4}
rref ref_src ref 1k
cref ref 0 2p

* reset of the rx, through a kit buffer
vrst rst_src 0 pwl(0 {vdd} {trst-edge/2} {vdd} {trst+edge/2} 0)
rrst rst_src rst_in 100
xrstrx 0 vdd_logic rst_in rst_rx BUFx2_ASAP7_75t_R

* clock receiver with 17 more lanes' inputs, the lane's delay line held at a fixed code
xckrx padc_rx ck_rx ckb_rx vdd_rx 0 clock_receiver
xfan ck_rx ckb_rx vdd_load 0 clock_fanout
xdl ck_rx ckb_rx ckd ckdb vdd_rx 0 vdd_logic 0 delay_line_held

* sampler and deserialiser loads, the divider, the receiver copy, the word timing and the
* logic's sign flops
xse pad_rx ref ckd vdd_rx 0 sampler_input
xso pad_rx ref ckdb vdd_rx 0 sampler_input
xdiv ckd ckdb rst_rx ck3 ck3b ck1g5 vdd_rx 0 rx_divider
xdese ckd ck1g5 vdd_rx 0 deserializer_clocks
xdeso ckdb ck1g5 vdd_rx 0 deserializer_clocks
xdeton 0 vdd_logic rst_rx detector_on INVx1_ASAP7_75t_R
xcopy ckd ckdb detector_on ckp ckpb vdd_pd 0 receiver_copy
xwords ckd ck3 ck1g5 detector_on decision phase en_pd clk_sc rst_cp sign sign_valid vdd_logic 0 word_timing
xfsign 0 vdd_logic ck1g5 sign fsign DFFHQNx1_ASAP7_75t_R
xfvalid 0 vdd_logic ck1g5 sign_valid fvalid DFFHQNx1_ASAP7_75t_R
"""

DATA = """
* data from 50 ohm through the tx pad and the coupled trace, aggressors quiet behind 50 ohm
rdata data_src pad_tx 50
xpadtx pad_tx vdd_tx 0 pad
xch agd_a pad_tx agd_b agd_af pad_rx agd_bf channel
raga agd_a 0 50
ragb agd_b 0 50
xfara agd_af 0 aggressor_end
xfarb agd_bf 0 aggressor_end
"""

DETECTOR = """
* detector path on its own supply, on whenever the rx is out of reset
xdrx pad_rx ref detector_on din_pd vdd_pd 0 data_receiver
xpd din_pd ckp ckpb en_pd phase up dn vdd_pd 0 phase_detector
xcp up dn rst_cp vup vdn vdd_pd 0 charge_pump
xsc vup vdn clk_sc decision vdd_pd 0 sign_comparator
"""

MEASURED = ["v(ckd)", "v(ckdb)", "v(up)", "v(dn)", "v(vup)", "v(vdn)", "v(clk_sc)",
            "v(pad_rx)", "v(ref)", "i(vpd)"]

# the clock's phase and the word timing come from the clock path and word timing alone, which
# run the same in the point runs, up to a little past the first decision after SETTLE_MIN. The
# first word after reset ends 0.7 to 1.6 ns after it, with the corner and the logic's delays
SETTLE_MIN = T_RESET + 7 * UI
LOCATE_STOP = SETTLE_MIN + WORD + 2 * UI

# the pump's switched-capacitor bias settles over about 10 ns, longer than the rest of the
# bench needs, so a pump-only run of BIAS_WORDS words at the corner finds its level and the
# point runs start from it, as in a link that has run since reset. rst is driven through an
# inverter, so its source is low for the 2 UI of each word's reset
BIAS_WORDS = 15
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

# the clock receiver's coupling capacitor charges over several nanoseconds, which moved ckd's
# phase by 0.9 ps at ss where the point runs begin. A run of the receiver and its loads alone
# finds the settled charge, and every run that holds the receiver starts from it
RECEIVER_STOP = 8e-9
RECEIVER_MEAN = 6 * PERIOD
RECEIVER_DECK = """
vrx vdd_rx 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
""" + CLOCK_INPUT + """
xckrx padc_rx ck_rx ckb_rx vdd_rx 0 clock_receiver
xfan ck_rx ckb_rx vdd_load 0 clock_fanout

* input stage of the lane's own delay line
Nlan linea ck_rx 0 0 nmos_rvt nfin=2
Nlap linea ck_rx vdd_rx vdd_rx pmos_rvt nfin=2
Nlbn lineb ckb_rx 0 0 nmos_rvt nfin=2
Nlbp lineb ckb_rx vdd_rx vdd_rx pmos_rvt nfin=2
"""

# channel alone with PRBS7 for the delay and eye centre that place the point runs' data
CHANNEL_BITS = 32
CHANNEL_T0 = 4 * UI

# aperture: the even and odd samplers whole, each met once a clock period by a test edge
# through 25 ohm (the pad's impedance), rising and falling in turn, at an offset from its
# clock's edge. The first run spans APERTURE_RANGE and each later one the bracket that the runs
# before left. Each clock is a sum of HARMONICS sines fitted to one period of ckd or ckdb from
# the locating run, so that its edges are the delay line's own; a pwl replay made a breakpoint
# of every point and cost four times as many steps
APERTURE_RANGE = (-5e-12, 37e-12)
APERTURE_TRIES = (7, 4, 4)
APERTURE_START = 2 * PERIOD
HARMONICS = 25
SAMPLERS = (("even", "ckd"), ("odd", "ckdb"))


def corner():
    try:
        return spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST"])
    except spice.BenchError as error:
        sys.exit(f"phase_detector: {error}")


def bus(prefix, value, width, rail):
    return [f"rtie_{prefix}{bit} {prefix}{bit} {rail if (value >> bit) & 1 else '0'} 100"
            for bit in range(width)]


def pwl_text(times, levels):
    pairs = [f"{time:.12g} {level:.6g}" for time, level in zip(times, levels)]
    return "pwl(" + "\n+ ".join(" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)) + ")"


def stream(bits, starts, rise, low, high):
    """Corner points of an NRZ stream whose bit k starts at starts[k], each edge 0 to 100 %
    over rise and centred on its boundary."""
    times, levels = [0.0], [low]
    for bit, start in zip(bits, starts):
        level = high if bit else low
        if level != levels[-1]:
            times += [start - rise / 2, start + rise / 2]
            levels += [levels[-1], level]
    times.append(starts[-1] + UI)
    levels.append(levels[-1])
    return times, levels


def reap(name, process):
    """Waits for one run and books the CPU time of that process alone under its name."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    code = process.wait()
    CPU[name] = CPU.get(name, 0.0) + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return code


def finish(folder, name, process, stop):
    return judge(folder, name, reap(name, process), stop)


def judge(folder, name, code, stop):
    """Waveforms of one ended run; an error in the log or a run that stopped short ends the
    bench."""
    log = (folder / f"{name}.log").read_text(errors="replace")
    marks = [mark for mark in FAILURE_MARKS if mark in log]
    if code != 0 or marks:
        sys.exit(f"phase_detector: {name} failed (exit {code}; {', '.join(marks) or 'no mark'}), "
                 f"see {folder / name}.log")
    wave = spice.read_wrdata(folder / f"{name}.dat")
    if wave["time"][-1] < stop * (1 - 1e-6):
        sys.exit(f"phase_detector: {name} stopped at {wave['time'][-1]:.4e} s of {stop:.4e} s")
    return wave


def start(folder, name, text):
    try:
        return spice.start_run(folder, name, text)
    except spice.BenchError as error:
        sys.exit(f"phase_detector: {error}")


# point runs kept going whether or not a core is idle. with one, the last corner's three
# points ran one after another on a busy machine and ended the sign-off's spec stage alone
KEEP = 2


def run_together(folder, decks):
    """Runs decks (name: (text, stop)) as one ngspice process each and returns their waveforms
    by name. KEEP of them run at once, and one more beside them while a core is idle, one
    start a poll. Every process has ended before any is judged, so that a failure leaves none
    running."""
    pending, processes, codes = list(decks.items()), {}, {}
    try:
        while pending or len(codes) < len(processes):
            running = len(processes) - len(codes)
            if pending and (running < KEEP or spice.idle_cores() > 0):
                name, (text, _) = pending.pop(0)
                processes[name] = start(folder, name, text)
            for name, process in processes.items():
                if name not in codes:
                    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                    code = process.poll()
                    if code is not None:
                        codes[name] = code
                        CPU[name] = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                                     - before)
            time.sleep(0.5)
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return {name: judge(folder, name, codes[name], stop) for name, (_, stop) in decks.items()}


def deck(env, title, body, stop, vectors, name, library=(), solver=SOLVER, step=MAX_STEP):
    include = [f".include {env['header']}", f".include {env['netlist']}"]
    include += [f".include {ROOT / path}" for path in library]
    return "\n".join(
        [f"* golane phase detector bench at {env['corner']}, {title}"] + include + body
        + [solver, f".tran 1p {stop:.9e} 0 {step:.1e} uic",
           ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
           f"wrdata {name}.dat " + " ".join(vectors), "quit", ".endc", ".end", ""])


def parameters(**values):
    return ".param " + " ".join(f"{name}={value:.9e}" for name, value in values.items())


def line_at_code(env):
    try:
        return held_line(Path(env["netlist"]).read_text(), DELAY_CODE)
    except (OSError, HeldLineError) as error:
        sys.exit(f"phase_detector: {error}")


def bias_deck(env):
    body = [parameters(ui=UI), BIAS_DECK]
    return deck(env, "pump bias", body, BIAS_WORDS * WORD, ["v(xcp.bias)", "v(xcp.biasf)"],
                "bias")


def bias_levels(wave):
    """Mean levels of the pump's bias nodes over the last two words of the pump-only run."""
    t = wave["time"]
    last = t >= t[-1] - 2 * WORD
    return {node: float(wave[f"v(xcp.{node})"][last].mean()) for node in ("bias", "biasf")}


def receiver_deck(env):
    body = [parameters(ui=UI, edge=EDGE, swing=SWING, tramp=T_RAMP), RECEIVER_DECK]
    return deck(env, "clock receiver", body, RECEIVER_STOP, ["v(padc_rx)", "v(xckrx.x)"],
                "receiver", ["benches/lib/clock_fanout.sp"])


def receiver_start(wave):
    """Initial condition of the receiver's coupling node that gives its capacitor the charge it
    settles to, with the pad starting from zero as every run does."""
    for name in ("v(padc_rx)", "v(xckrx.x)"):
        if name not in wave:
            raise detector.DetectorError(f"the receiver run lacks {name}")
    t = wave["time"]
    if t[-1] < RECEIVER_MEAN:
        raise detector.DetectorError("the receiver run is shorter than its averaging window")
    last = t >= t[-1] - RECEIVER_MEAN
    across = wave["v(xckrx.x)"][last] - wave["v(padc_rx)"][last]
    return f".ic v(xckrx.x)={float(np.mean(across)):.6f}"


def channel_deck(env):
    bits = PATTERN[72:72 + CHANNEL_BITS]
    source = stimulus.pwl(bits, UI, CHANNEL_T0, EDGE, 0.0, 2 * SWING)
    body = [parameters(swing=SWING), "vtx vdd_tx 0 {vdd}", "vrx vdd_rx 0 {vdd}",
            f"vdata data_src 0 {source}", DATA, "xpadrx pad_rx vdd_rx 0 pad",
            "xterm pad_rx vdd_rx 0 rx_termination"]
    stop = CHANNEL_T0 + CHANNEL_BITS * UI
    text = deck(env, "channel", body, stop, ["v(pad_rx)"], "channel",
                ["benches/lib/channel.sp", "benches/lib/aggressor.sp"])
    return bits, stop, text


def channel_timing(wave, bits, vdd):
    """Delay from a source boundary to the pad's crossing of ref, the eye centre on the source's
    bit grid, and the pad's slope at ref, from the channel alone."""
    times, _ = detector.crossings(wave["time"], wave["v(pad_rx)"], vdd / 4)
    changes = np.flatnonzero(np.diff(np.concatenate([[0], bits]).astype(int)))
    boundaries = CHANNEL_T0 + UI * changes
    if times.size != boundaries.size:
        raise detector.DetectorError(f"{times.size} pad crossings for {boundaries.size} "
                                     "transitions through the channel")
    delay = float(np.mean(times - boundaries))
    centre = detector.open_eye((times - CHANNEL_T0) / UI).centre
    slope = np.abs(np.gradient(wave["v(pad_rx)"], wave["time"]))
    steepness = float(np.median(np.interp(times, wave["time"], slope)))
    return delay, centre, steepness


def locate_deck(env, receiver, line):
    body = [parameters(ui=UI, edge=EDGE, swing=SWING, tramp=T_RAMP, trst=T_RESET), LOADS, CLOCK,
            "rdecision decision 0 100", receiver, line]
    vectors = ["v(ckd)", "v(ckdb)", "v(clk_sc)", "v(en_pd)"]
    return deck(env, "clock and word timing", body, LOCATE_STOP, vectors, "locate",
                ["benches/lib/clock_fanout.sp"])


def word_timing(wave, vdd):
    """ckd's last rising edges, and the first decision after SETTLE_MIN with the middle of the
    enable gap before it, from the locating run."""
    t = wave["time"]
    level = 0.5 * vdd
    rising = detector.edges(t, wave["v(ckd)"], level)
    decided = detector.edges(t, wave["v(clk_sc)"], level)
    decided = decided[decided > SETTLE_MIN]
    if decided.size == 0:
        raise detector.DetectorError("no word decided in the locating run")
    gap_open = detector.edges(t, wave["v(en_pd)"], level, rising=False)
    gap_close = detector.edges(t, wave["v(en_pd)"], level)
    opened = gap_open[gap_open < decided[0]]
    closed = gap_close[gap_close > opened[-1]] if opened.size else gap_close[:0]
    if opened.size == 0 or closed.size == 0:
        raise detector.DetectorError("no enable gap before the first decision")
    rising = rising[rising > LOCATE_STOP - 6 * PERIOD]
    return rising, float(decided[0]), 0.5 * float(opened[-1] + closed[0])


def clock_harmonics(wave, name, vdd):
    """Mean and harmonics (amplitude, phase in degrees of a sine) of one period of a clock of
    the locating run, timed so that the clock rises half a UI into each period."""
    t = wave["time"]
    rising = detector.edges(t, wave[name], 0.5 * vdd)
    if rising.size < 3:
        raise detector.DetectorError(f"fewer than three rising edges of {name}")
    samples = 512
    grid = rising[-2] - 0.5 * UI + np.arange(samples) * PERIOD / samples
    spectrum = np.fft.rfft(np.interp(grid, t, wave[name])) / samples
    terms = [(2 * float(np.abs(value)), float(np.degrees(np.angle(value))) + 90.0)
             for value in spectrum[1:HARMONICS + 1]]
    return float(spectrum[0].real), terms


def aperture_deck(env, clocks, offsets, steepness, name):
    """The two samplers, each clocked by its clock's harmonics and met in turn by a rising test
    edge at offsets[sampler][0][k] and a falling one at offsets[sampler][1][k] from the
    period's rising clock edge."""
    ramp = SWING / steepness
    body = [parameters(ui=UI, tramp=T_RAMP), "vrx vdd_rx 0 pwl(0 0 {tramp} {vdd})",
            "vlogic vdd_logic 0 {vdd}", ".subckt deserializer_input din ck ck1g5 vdd vss",
            "Nsp sck ck vdd vdd pmos_rvt nfin=2", "Nsn sck ck vss vss nmos_rvt nfin=2",
            "Nlp lck ck1g5 vdd vdd pmos_rvt nfin=2", "Nln lck ck1g5 vss vss nmos_rvt nfin=2",
            "Ngn din sck stage vss nmos_rvt nfin=1", "Ngp din ck stage vdd pmos_rvt nfin=1",
            "Nmp latch stage vdd vdd pmos_rvt nfin=1", "Nmn latch stage vss vss nmos_rvt nfin=1",
            ".ends deserializer_input", "rck1g5 ck1g5 0 100"]
    tries = 2 * len(offsets[SAMPLERS[0][0]][0])
    stop = APERTURE_START + (tries + 1) * PERIOD
    for sampler, clock in SAMPLERS:
        mean, terms = clocks[clock]
        node = f"ck_{sampler}_src"
        for k, (amplitude, phase) in enumerate(terms):
            low = f"{node}{k + 1}" if k + 1 < len(terms) else "0"
            level = mean if k == 0 else 0.0
            body.append(f"vck_{sampler}{k} {node if k == 0 else f'{node}{k}'} {low} "
                        f"sin({level:.6g} {amplitude:.6g} {(k + 1) / PERIOD:.9e} 0 0 {phase:.6f})")
        # 10 ohm, so that the pin follows ckd's own edge; at 100 ohm and 1 kohm gear at 2 ps
        # stopped at a falling clock edge with a time step too small
        body.append(f"rck_{sampler} {node} ck_{sampler} 10")

        # input low before a rising test and high before a falling one
        points_t, points_v = [0.0], [0.0]
        for k in range(tries):
            rising = k % 2 == 0
            middle = APERTURE_START + k * PERIOD + 0.5 * UI + offsets[sampler][k % 2][k // 2]
            points_t += [middle - ramp / 2, middle + ramp / 2]
            points_v += [0.0, SWING] if rising else [SWING, 0.0]
        points_t.append(stop)
        points_v.append(points_v[-1])
        body.append(f"vin_{sampler} in_{sampler}_src 0 {pwl_text(points_t, points_v)}")
        body.append(f"rin_{sampler} in_{sampler}_src in_{sampler} 25")
        body += [f"vref_{sampler} ref_{sampler}_src 0 {{vdd/4}}",
                 f"rref_{sampler} ref_{sampler}_src ref_{sampler} 1k",
                 f"cref_{sampler} ref_{sampler} 0 2p"]
        trims = " ".join(f"trim_{sampler}{bit}" for bit in range(5))
        body.append(f"x{sampler} in_{sampler} ref_{sampler} ck_{sampler} cal_{sampler} {trims} "
                    f"q_{sampler} vdd_rx 0 sampler")
        body.append(f"xload_{sampler} q_{sampler} ck_{sampler} ck1g5 vdd_rx 0 deserializer_input")
        body += bus(f"trim_{sampler}", MIDDLE_TRIM, 5, "vdd_logic")
        body.append(f"rtie_cal_{sampler} cal_{sampler} 0 100")
    body.append(".ic " + " ".join(f"v(ref_{sampler})={{vdd/4}}" for sampler, _ in SAMPLERS))
    vectors = [f"v({kind}_{sampler})" for sampler, _ in SAMPLERS
               for kind in ("ck", "in", "ref", "q")]
    return stop, deck(env, "sampler aperture", body, stop, vectors, name,
                      solver=APERTURE_SOLVER, step=APERTURE_STEP)


def aperture_decisions(wave, vdd, tries):
    """Measured offset and decision of every rising and every falling test of each sampler."""
    t = wave["time"]
    found = {}
    for sampler, _ in SAMPLERS:
        clock = detector.edges(t, wave[f"v(ck_{sampler})"], 0.5 * vdd)
        clock = clock[clock > APERTURE_START][:tries]
        if clock.size != tries or clock[-1] + UI > t[-1]:
            raise detector.DetectorError(f"sampler {sampler} has {clock.size} clock edges "
                                         f"for {tries} tests")
        signal = wave[f"v(in_{sampler})"] - wave[f"v(ref_{sampler})"]
        values = detector.logic_levels(t, wave[f"v(q_{sampler})"], clock + UI, vdd)
        found[sampler] = []
        for direction, rising in ((0, True), (1, False)):
            tests = detector.edges(t, signal, 0.0, rising=rising)
            own = clock[direction::2]
            paired = np.array([tests[np.argmin(np.abs(tests - edge))] for edge in own])
            found[sampler].append((paired - own, values[direction::2]))
    return found


def aperture(env, folder, clocks, steepness, vdd):
    """Sampling instant of each sampler after its clock's edge (the mean of where rising and
    falling test edges turn its decision), half the sum of the last brackets as its
    interpolation bound, and half the difference of the two turns."""
    low, high = APERTURE_RANGE
    directions = (0, 1)
    brackets = {(sampler, way): (low, high) for sampler, _ in SAMPLERS for way in directions}
    shift = {key: 0.0 for key in brackets}
    tried = {key: ([], []) for key in brackets}
    flips = {}
    for run, count in enumerate(APERTURE_TRIES):
        offsets = {}
        for sampler, _ in SAMPLERS:
            offsets[sampler] = []
            for way in directions:
                lower, upper = brackets[(sampler, way)]
                if run == 0:
                    offsets[sampler].append(np.linspace(lower, upper, count))
                else:
                    inner = np.linspace(lower, upper, count + 2)[1:-1]
                    offsets[sampler].append(inner - shift[(sampler, way)])
        name = f"aperture{run}"
        stop, text = aperture_deck(env, clocks, offsets, steepness, name)
        wave = finish(folder, name, start(folder, name, text), stop)
        CPU["aperture"] = CPU.get("aperture", 0.0) + CPU.pop(name)
        for sampler, results in aperture_decisions(wave, vdd, 2 * count).items():
            for way, (measured, values) in zip(directions, results):
                key = (sampler, way)
                shift[key] = float(np.mean(measured - offsets[sampler][way]))
                tried[key][0].extend(measured)
                tried[key][1].extend(values)

                # a test edge well before the sampling instant is decided at its new level
                middle, half = detector.flip(*tried[key], early=1 - way)
                brackets[key] = (middle - half, middle + half)
                flips[key] = (middle, half)
    result = {}
    for sampler, _ in SAMPLERS:
        rise, fall = flips[(sampler, 0)], flips[(sampler, 1)]
        result[sampler] = (0.5 * (rise[0] + fall[0]), 0.5 * (rise[1] + fall[1]),
                           0.5 * (rise[0] - fall[0]))
    return result


@dataclass
class PointRun:
    """One point's run: its bits and their source start times, the source time of the point's
    first bit (its grid) and that bit's index, the point's span at the pad, the window in which
    its words are decided, and the stop."""
    name: str
    word_phase: int
    bits: np.ndarray
    starts: np.ndarray
    grid: float
    head: int
    span: tuple
    window: tuple
    stop: float


def plan(channel, located):
    """The point runs. Each has the same timing, with settle bits that lead into its point's
    first bit as the pattern does and a few more bits that carry its pattern past its last
    decision.

    The data's grid is placed so that ckd sits at each point's phase from the nominal lock
    (the eye centre less the aperture guess), and so that each point starts at a word
    boundary inside the run of zeros.
    """
    delay, centre, _ = channel
    rising, first_decision, gap = located
    nominal = centre - APERTURE_GUESS / UI

    # the boundary between words, as a pad crossing time, lies about a UI before the gap's
    # middle: a transition reaches the detector's latches half a UI and the receiver's delay
    # after the pad. The run of zeros leaves three UI of room on either side
    boundary = gap - UI
    head = int((boundary - delay - 4 * UI) // UI)
    base = boundary - delay - head * UI

    # one wrap for all three, so that no point's bits slip by a whole UI against the others
    phase, _ = detector.clock_phase(rising, base, UI)
    middle = float(detector.wrap(phase - nominal))

    # a point's words are those decided from half a word after its first boundary's decision
    length = len(PATTERN) * UI
    window = (first_decision + 8 * UI, first_decision + 8 * UI + length)
    stop = first_decision + length + 0.1e-9
    count = np.arange(head + len(PATTERN) + 8)
    runs = []
    for index, (offset, word_phase) in enumerate(POINTS):
        grid = base + head * UI + (middle - offset) * UI
        bits = PATTERN[(FIRST_BIT[word_phase] - head + count) % len(PATTERN)]
        runs.append(PointRun(f"points{index}", word_phase, bits, grid + (count - head) * UI, grid,
                             head, (grid + delay, grid + delay + length), window, stop))
    return runs


def main_deck(env, bias, receiver, line, run):
    times, levels = stream(run.bits, run.starts, EDGE, 0.0, 2 * SWING)
    body = [parameters(ui=UI, edge=EDGE, swing=SWING, tramp=T_RAMP, trst=T_RESET), LOADS, CLOCK,
            DATA, DETECTOR, f"vdata data_src 0 {pwl_text(times, levels)}",
            f".ic v(xcp.bias)={bias['bias']:.6f} v(xcp.biasf)={bias['biasf']:.6f}", receiver,
            line]
    return deck(env, run.name, body, run.stop, MEASURED, run.name, LIBRARY)


def analyse(runs, waves, apertures, vdd):
    level = 0.5 * vdd
    points, segments, phases, odd_lag, accepted = [], [], [], [], {}
    overlaps, joules, bits = 0, 0.0, 0
    for run, wave in zip(runs, waves):
        t = wave["time"]
        begin, end = run.window
        first, last = run.span
        found = detector.words(t, wave["v(dn)"], wave["v(vup)"], wave["v(vdn)"],
                               wave["v(clk_sc)"], vdd, begin)
        chosen = (found.decided > begin) & (found.decided <= end)
        if np.count_nonzero(chosen) != POINT_WORDS:
            raise detector.DetectorError(f"{np.count_nonzero(chosen)} words decided in a point "
                                         f"of {POINT_WORDS}")

        # the pattern's transitions that the point's DN pulses answer
        opened = detector.edges(t, wave["v(dn)"], level)
        pulses = opened[(opened > begin - 0.5 * WORD) & (opened <= end - 0.5 * WORD)]
        if pulses.size != found.pulses[chosen].sum():
            raise detector.DetectorError("DN pulses of a point and of its words differ")
        changes = np.flatnonzero(np.diff(run.bits.astype(int))) + 1
        sources = detector.pulse_sources((pulses - run.grid) / UI, changes - run.head)
        positions = frozenset((FIRST_BIT[run.word_phase] + sources) % len(PATTERN))
        if accepted.setdefault(run.word_phase, positions) != positions:
            raise detector.DetectorError(f"the points of word phase {run.word_phase} accepted "
                                         "different transitions")

        edges = {name: detector.edges(t, wave[f"v({name})"], level) for name in ("ckd", "ckdb")}
        edges = {name: times[(times > first) & (times <= last)] for name, times in edges.items()}
        phase, _ = detector.clock_phase(edges["ckd"], run.grid, UI)
        phases.append(phase)
        points.append(detector.Point(phase, run.word_phase, found.nets[chosen],
                                     found.pulses[chosen]))
        odd_lag.append(detector.clock_phase(edges["ckdb"], run.grid, UI)[0])
        crossing, bounds = detector.crossings(t, wave["v(pad_rx)"] - wave["v(ref)"], 0.0)
        inside = (crossing > first) & (crossing <= last)
        segments.append(((crossing[inside] - run.grid) / UI, bounds[inside] / UI))

        # overlaps and the detector's energy over the point's words
        overlaps += detector.overlaps(t, wave["v(up)"], wave["v(dn)"], level, begin - WORD,
                                      end).size
        joules += energy.energy(t, -wave["i(vpd)"], vdd, begin - WORD, end - WORD)
        bits += int(round((end - begin) / UI))

    # phases near each other, so that the fit sees no wrap
    reference = phases[len(phases) // 2]
    for point in points:
        point.phase = reference + float(detector.wrap(point.phase - reference))
    zero = detector.zero_fit(points)

    # the words hold most of the pattern's transitions, not a sample of an endless stream, so
    # the words' jackknife error is scaled for the share of them that the word phases accept
    population = int(np.count_nonzero(PATTERN != np.roll(PATTERN, 1)))
    union = len(frozenset().union(*accepted.values()))
    pooled_error = detector.finite_population(zero.pooled_error, union, population)
    errors = {group: detector.finite_population(error, len(accepted[group]), population)
              for group, error in zero.errors.items()}
    eye = detector.eye_centre(segments)
    ckdb_lag = float(np.mean([detector.wrap(odd - phase) for odd, phase in zip(odd_lag, phases)]))

    # positive offset: the samplers decide after the eye centre, so the detector locks late.
    # The loop meets every alignment of the pattern with the words, so it locks at the zero
    # of every transition, both word phases pooled; each word phase is printed as well
    ps = 1e12 * UI
    figures, offsets = {}, {}
    zeros = [("", zero.pooled, pooled_error)]
    zeros += [(f"_word_phase{group}", zero.zeros[group], errors[group])
              for group in sorted(zero.zeros)]
    for label, zero_phase, error in zeros:
        for side, lag in (("even", 0.0), ("odd", ckdb_lag)):
            instant, bound, _ = apertures[side]
            value = ps * float(detector.wrap(zero_phase + lag + instant / UI - eye.centre))
            spread = float(np.hypot(ps * np.hypot(error, eye.uncertainty), 1e12 * bound))
            offsets[(label, side)] = (value, spread)
    worst = detector.worst(offsets[("", side)][0] for side in ("even", "odd"))
    figures["offset_ps"] = worst
    figures["offset_uncertainty_ps"] = max(offsets[("", side)][1] for side in ("even", "odd")
                                           if offsets[("", side)][0] == worst)
    for (label, side), (value, spread) in offsets.items():
        figures[f"offset{label}_{side}_ps"] = value
    figures["zero_uncertainty_ps"] = ps * pooled_error
    figures["zero_jackknife_ps"] = ps * zero.pooled_error
    figures["eye_centre_uncertainty_ps"] = ps * eye.uncertainty
    figures["eye_centre_spread_ps"] = ps * eye.spread
    figures["eye_centre_interpolation_ps"] = ps * eye.interpolation
    figures["eye_width_ui"] = eye.width
    for label, zero_phase, error in zeros:
        figures[f"zero{label}_from_eye_centre_ps"] = ps * float(detector.wrap(zero_phase
                                                                              - eye.centre))
        figures[f"zero{label}_uncertainty_ps"] = ps * error
    for group, count in sorted(zero.transitions.items()):
        figures[f"transitions_word_phase{group}"] = count
    figures["transitions_accepted"] = union
    figures["transitions_in_pattern"] = population
    figures["gain_mv_per_ps"] = 1e3 * zero.gain_word / ps
    figures["gain_uncertainty_mv_per_ps"] = 1e3 * zero.gain_error / ps
    for side in ("even", "odd"):
        instant, bound, skew = apertures[side]
        figures[f"aperture_{side}_ps"] = 1e12 * instant
        figures[f"aperture_{side}_bound_ps"] = 1e12 * bound
        figures[f"aperture_{side}_rise_fall_ps"] = 1e12 * skew
    figures["ckdb_lag_ps"] = ps * ckdb_lag
    figures["point_distance_ui"] = max(abs(point.phase - zero.pooled) for point in points)

    figures["overlaps"] = overlaps
    figures["detector_energy_pj"] = energy.per_bit({"detector": (joules, 1.0)}, bits)
    return figures


def main():
    env = corner()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # pump bias, channel, clock and word timing
    channel_bits, channel_stop, channel_text = channel_deck(env)
    runs = {"bias": (BIAS_WORDS * WORD, bias_deck(env)), "channel": (channel_stop, channel_text),
            "receiver": (RECEIVER_STOP, receiver_deck(env))}
    waves = {name: finish(folder, name, start(folder, name, text), stop)
             for name, (stop, text) in runs.items()}
    try:
        receiver = receiver_start(waves["receiver"])
    except detector.DetectorError as error:
        sys.exit(f"phase_detector: {error}")
    line = line_at_code(env)
    waves["locate"] = finish(folder, "locate",
                             start(folder, "locate", locate_deck(env, receiver, line)), LOCATE_STOP)
    try:
        bias = bias_levels(waves["bias"])
        channel = channel_timing(waves["channel"], channel_bits, vdd)
        located = word_timing(waves["locate"], vdd)
        clocks = {name: clock_harmonics(waves["locate"], f"v({name})", vdd)
                  for name in ("ckd", "ckdb")}
        point_runs = plan(channel, located)
    except detector.DetectorError as error:
        sys.exit(f"phase_detector: {error}")

    # the aperture runs, then the three point runs side by side
    try:
        apertures = aperture(env, folder, clocks, channel[2], vdd)
    except detector.DetectorError as error:
        sys.exit(f"phase_detector: {error}")
    decks = {run.name: (main_deck(env, bias, receiver, line, run), run.stop) for run in point_runs}
    waves = run_together(folder, decks)
    CPU["points"] = sum(CPU.pop(run.name) for run in point_runs)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    try:
        figures = analyse(point_runs, [waves[run.name] for run in point_runs], apertures, vdd)
    except detector.DetectorError as error:
        sys.exit(f"phase_detector: {error}")
    print(f"pump_bias_v = {bias['bias']:.4f}")
    print(f"channel_delay_ps = {1e12 * channel[0]:.2f}")
    print(f"pad_slope_mv_per_ps = {1e-9 * channel[2]:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in CPU.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
