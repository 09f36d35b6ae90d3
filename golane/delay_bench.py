"""Deck pieces and ngspice runs shared by the delay_line and delay_tracking benches."""

import resource
import time
from pathlib import Path

from golane import spice
from golane.delay_table import CODES
from golane.held_line import HeldLineError, merge_units

LAST = CODES - 1
UNITS = LAST
PERIOD = 1 / 6e9
EDGE = 20e-12
SUPPLY_RAMP = 100e-12
PIN_OHMS = 1e3

SOLVER = ".options method=trap reltol=5e-4 minbreak=0.1p rshunt=1e9 klu"
MAX_STEP = 2e-12
RUN_END = "transient ends"
VECTORS = ["v(ck)", "v(ckd)", "v(ckdb)", "code"]

# the line with its pins merged, its ports other than the pins with the nodes on them, and
# the rails of pins that stay high or low through a run
MERGED = "delay_line_merged"
PORTS = {"ck": "ck", "ckb": "ckb", "ckd": "ckd", "ckdb": "ckdb", "vdd": "vdd", "vss": "0"}
HIGH = "pin_high"
LOW = "pin_low"


class RunError(Exception):
    pass


def environment():
    try:
        return spice.bench_environment(["CORNER", "VDD", "DIR", "HEADER", "NETLIST", "WIRE"])
    except spice.BenchError as error:
        raise RunError(str(error)) from None


# stimuli

def points_text(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def level_pwl(levels, t_end):
    """PWL points of a source stepping between (time, level) pairs with EDGE edges; each
    level holds from its time until the next one starts to move."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    points.append((t_end + 1e-9, points[-1][1]))
    return points


def pin_pwl(schedule, vdd, t_end, unit):
    """PWL points of a pin that is high at every code from unit on."""
    return level_pwl([(time, vdd * (code >= unit)) for time, code in schedule], t_end)


# pins merged by rail

def pin_rails(schedule, prefix, held_first=False):
    """Rails of the line's pins under a schedule, each with its units in unit order. Pins held
    high or low all through go to HIGH or LOW, and pins whose levels follow one sequence share
    a rail named prefix and the first of them. The rails come in the order of their first
    units, or with HIGH and LOW first."""
    codes = [code for _, code in schedule]
    if not codes or any(not 0 <= code <= LAST for code in codes):
        raise RunError(f"a schedule holds codes {codes}, not codes 0 to {LAST}")
    names, rails = {}, {}
    for unit in range(1, UNITS + 1):
        levels = tuple(code >= unit for code in codes)
        if all(levels):
            rail = HIGH
        elif not any(levels):
            rail = LOW
        else:
            rail = names.setdefault(levels, f"{prefix}{unit}")
        rails.setdefault(rail, []).append(unit)
    if not held_first:
        return rails
    return {rail: rails[rail] for rail in sorted(rails, key=lambda rail: rail not in (HIGH, LOW))}


def rail_sources(schedule, rails, vdd, t_end):
    """A source on each rail, standing for the code register's flops that drive its pins,
    and the node of each rail."""
    lines = [f"v{rail} {rail} 0 pwl({points_text(pin_pwl(schedule, vdd, t_end, units[0]))})"
             for rail, units in rails.items()]
    return lines, {rail: rail for rail in rails}


def read_netlist(env):
    """Text of the run's netlist, which holds the delay line."""
    try:
        return Path(env["netlist"]).read_text()
    except OSError as error:
        raise RunError(f"{env['netlist']}: {error.strerror}") from None


def merged_dut(netlist, schedule, rails, nodes):
    """Lines of the delay line of netlist with its pins merged on rails (those of pin_rails
    for schedule), as the instance xdut with each rail on nodes[rail], and the (pin node,
    count) of every merged unit. Each pin keeps its own output resistance inside the line."""
    labels = {f"u{unit}": rail for rail, units in rails.items() for unit in units}
    note = f"merged for codes {schedule[0][1]} to {schedule[-1][1]}"
    try:
        merged = merge_units(netlist, labels, list(rails), PIN_OHMS, MERGED, note)
    except HeldLineError as error:
        raise RunError(str(error)) from None
    if merged.ports != list(PORTS) + list(rails):
        raise RunError(f"{MERGED} has ports {' '.join(merged.ports)}, not "
                       f"{' '.join(PORTS)} and the rails")
    call = " ".join(["xdut", *PORTS.values(), *(nodes[rail] for rail in rails), MERGED])
    return [merged.text, call], [(f"xdut.{group.pin}", group.count) for group in merged.groups]


def code_vector(vdd, pins):
    """Control lines that set the pins' count, code = sum of the pins over the supply. pins
    gives (node, count) of each pin node and the pins that it stands for."""
    if sum(count for _, count in pins) != UNITS:
        raise RunError(f"the pin nodes stand for {sum(count for _, count in pins)} pins, "
                       f"not {UNITS}")
    terms = [f"v({node})" if count == 1 else f"{count}*v({node})" for node, count in pins]
    starts = range(1, len(terms) + 1, 16)
    sums = [f"let usum{start} = " + "+".join(terms[start - 1:start + 15]) for start in starts]
    total = "+".join(f"usum{start}" for start in starts)
    return sums + [f"let code = ({total})/{vdd:.6f}"]


def clock_inputs(clock, clock_bar):
    """ck and ckb from kit inverters behind 100 ohm; clock and clock_bar are source lines on
    clks and clkbs."""
    return [clock, clock_bar,
            "rclk clks clki 100",
            "rclkb clkbs clkbi 100",
            "xclk 0 vdd clki ck INVx2_ASAP7_75t_R",
            "xclkb 0 vdd clkbi ckb INVx2_ASAP7_75t_R",
            "cwck ck 0 {0.15f*wire}",
            "cwckb ckb 0 {0.15f*wire}"]


def loads(release):
    """rx_divider, out of reset at release, and two INVx8 on each output for the samplers,
    deserializers and receiver copy, about 10 fF on each."""
    return [
        f"vrst rstsrc 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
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


# every run starts from zero with the supply ramped, because operating points of the line
# failed at 0 C and at some codes
def supply():
    return f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})"


def deck(env, title, body, t_end, runs, pins):
    """Deck text; runs are (setup lines, wrdata file, vectors, supply) in order, each one
    transient from zero, with the solver's effort printed after each. pins are those of
    code_vector."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, (setup, file, vectors, vdd) in enumerate(runs):
        if index:
            control.append("destroy all")
        control += setup + ["run", f"echo {RUN_END}", "rusage tranpoints traniter trantime"]
        control += code_vector(vdd, pins)
        control.append(f"wrdata {file} " + " ".join(vectors))
    return "\n".join(
        [f"* golane {title}", f".include {env['header']}", f".include {env['netlist']}"]
        + body + [SOLVER, f".tran 1p {t_end:.9e} 0 {MAX_STEP:.1e} uic"]
        + control + ["quit", ".endc", ".end", ""])


# runs

def finish(folder, name, process, files, t_end):
    """Waveforms of one ngspice process. Any error mark in its log or a short waveform fails
    it; singular matrices that gmin stepping resolves in an operating point are left out,
    and any in a transient fails it."""
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    transients = [part.split(RUN_END, 1)[0] for part in log.split("Doing analysis at TEMP")[1:]]
    marks = [mark for mark in spice.FAILURE_MARKS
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


def run_jobs(folder, jobs, then, parallel=2, failures=()):
    """Runs ngspice jobs (name, deck, files, stop time) in order and returns their waveforms by
    name. Up to parallel processes run at a time, and one more starts beside a running one only
    while a core is idle, one start a poll, so that the count seen includes the last start.
    then(name, waves) gives the jobs that a finished job makes possible; it may raise RunError
    or one of failures. Any failure stops the others and is raised as RunError."""
    folder = Path(folder)
    pending, running, waves = list(jobs), {}, {}
    try:
        while pending or running:
            if pending and len(running) < parallel and (not running or spice.idle_cores() > 0):
                name, text, files, t_end = pending.pop(0)
                try:
                    process = spice.start_run(folder, name, text)
                except spice.BenchError as error:
                    raise RunError(str(error)) from None
                running[name] = (process, files, t_end)
            done = [name for name, (process, _, _) in running.items() if process.poll() is not None]
            if not done:
                time.sleep(0.5)
                continue
            process, files, t_end = running.pop(done[0])
            try:
                waves[done[0]] = finish(folder, done[0], process, files, t_end)
                pending += then(done[0], waves)
            except failures as error:
                raise RunError(str(error)) from None
    finally:
        for process, _, _ in running.values():
            process.kill()
            process.wait()
    return waves


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_schedule(folder, name, schedule):
    (Path(folder) / f"{name}.schedule").write_text("".join(f"{t:.6e} {c}\n" for t, c in schedule))
