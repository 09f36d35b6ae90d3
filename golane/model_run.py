"""Both dies' logic trained around the real-number model under Verilator, and the model bench's
cases at one corner."""

import subprocess
from pathlib import Path

import numpy as np

from golane import detector_spread as spread
from golane import logic_report, model_params, sv_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPREAD = ROOT / "model/detector_spread.txt"

# simulations side by side; signoff gives a bench one core, and the block runs take two too
PARALLEL = 2

# one matched pair's threshold sigma (specification), for the sign comparator and each of the
# data receiver and its copy
PAIR_SIGMA_MV = 15.0


class ModelError(ValueError):
    pass


def sources():
    """The logic of both dies and the model, each package first, then the testbench."""
    try:
        return sv_files.tree(ROOT, ["rtl", "model"]) + [ROOT / "benches/logic_tb.sv"]
    except sv_files.SourceError as error:
        raise ModelError(str(error)) from None


def build(folder):
    """Verilates the testbench into folder/obj; returns the executable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "--assert", "-j", "2", "-Wno-fatal",
               "--x-assign", "unique", "--x-initial", "unique", "-CFLAGS", "-O1",
               "--top-module", "logic_tb", "--Mdir", str(objects),
               *[str(path) for path in sources()]]
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ModelError(f"verilator failed, see {folder / 'build.log'}")
    return objects / "Vlogic_tb"


def case_files(pattern, names=()):
    found = sorted(CASES.glob(pattern))
    if names:
        found = [path for path in found if path.stem in names]
        missing = set(names) - {path.stem for path in found}
        if missing:
            raise ModelError(f"no case file for {', '.join(sorted(missing))}")
    if not found:
        raise ModelError(f"no tests/cases/{pattern}")
    return found


def run_cases(executable, params, paths, folder, traces=()):
    """Each case in a process of its own, PARALLEL at a time. A case maps to a (CaseResult,
    output) pair, or to the ReportError of a run that ended without its result line (a $fatal,
    a crash). Cases named in traces write their training trace to NAME.trace."""
    folder = Path(folder)
    results, queue, running = {}, list(paths), []
    while queue or running:
        while queue and len(running) < PARALLEL:
            path = queue.pop(0)
            log = open(folder / f"{path.stem}.log", "w")
            command = [str(executable), f"+params={params}", f"+case={path}",
                       f"+name={path.stem}", "+verilator+seed+1"]
            if path.stem in traces:
                command.append(f"+trace={folder / path.stem}.trace")
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((path, process, log))
        path, process, log = running.pop(0)
        process.wait()
        log.close()
        text = (folder / f"{path.stem}.log").read_text()
        try:
            result = logic_report.case_result(text, path.stem)
            if process.returncode != 0:
                raise logic_report.ReportError(f"{path.stem}: exit code {process.returncode}")
            results[path.stem] = (result, text)
        except logic_report.ReportError as error:
            results[path.stem] = error
    return results


# detector mismatch

def edge_slope(pulse_mv, step_ps, vref_mv, baseline_mv, ui_ps):
    """Slope in mV/ps of a lone rising edge where it crosses vref: the step response, the pulse
    summed over every later bit, differentiated at its first crossing."""
    pulse = np.asarray(pulse_mv, dtype=float)
    per_ui = ui_ps / step_ps
    if pulse.size < 4 or abs(per_ui - round(per_ui)) > 1e-3:
        raise ModelError("the pulse needs a whole number of samples a UI and at least four")
    per_ui = int(round(per_ui))
    step = np.zeros(pulse.size)
    for shift in range(0, pulse.size, per_ui):
        step[shift:] += pulse[:pulse.size - shift]
    level = vref_mv - baseline_mv
    above = np.nonzero(step > level)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the step response never crosses the reference from below")
    k = above[0]
    return (step[k] - step[k - 1]) / step_ps


def receiver_sigma_ps(params_folder):
    """Lock offset sigma of the two receivers' pairs, each pair's threshold over the slope of
    the edge it slices: the line's lone edge at the data receiver, and ckd's edge halved by
    the attenuator at the receiver copy. Returns the sigma and the line's slope."""
    try:
        model, pulse, _ = model_params.read(params_folder)
    except model_params.ParamsError as error:
        raise ModelError(str(error)) from None
    slope = edge_slope(pulse, model["pulse_dt_ps"], model["vref_mv"], model["baseline_mv"],
                       model["ui_ps"])
    copy_slope = 0.5 * model["ckd_slope_mv_per_ps"]
    if slope <= 0 or copy_slope <= 0:
        raise ModelError(f"edge slopes {slope:.3f} and {copy_slope:.3f} mV/ps must be positive")
    sigma = PAIR_SIGMA_MV * np.hypot(1.0 / slope, 1.0 / copy_slope)
    return float(sigma), float(slope)


def detector_spread(corner, path=SPREAD):
    """The detector's recorded spread at the corner: the lock sigma of its path without the
    sign comparator, in ps, and the comparator's offset sigma, in mV."""
    try:
        found = spread.read_spread(path, corner)
    except spread.SpreadError as error:
        raise ModelError(str(error)) from None
    return found["path_sigma_ps"], found["comp_sigma_mv"]


def write_corner_cases(corner, folder, names, path=SPREAD):
    """The model bench's cases (tests/cases/NAME.case) in folder. A case that asks for the
    detector's mismatch (a comp_sigma_mv line) gets the corner's recorded spread: the path's
    lock sigma and the comparator's offset sigma in place of its own."""
    lock_sigma, comp_sigma = detector_spread(corner, path)
    Path(folder).mkdir(parents=True, exist_ok=True)
    written = []
    for case in case_files("model_*.case", names):
        lines = case.read_text().splitlines()
        keys = [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]
        if "comp_sigma_mv" in keys:
            lines = [f"comp_sigma_mv -1 {comp_sigma:.4f}" if line.split()[:1] == ["comp_sigma_mv"]
                     else line for line in lines]
            lines.append(f"lock_sigma_ps -1 {lock_sigma:.4f}")
        target = Path(folder) / case.name
        target.write_text("\n".join(lines) + "\n")
        written.append(target)
    return written


def expected_failures(path):
    """Lanes that a case makes fail on purpose (its expect_fail lines)."""
    lanes = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "expect_fail" and float(words[2]) != 0:
            lanes.add(int(words[1]))
    return lanes
