#!/usr/bin/env python3
"""Logic bench: the model's block runs at tt, then both dies' logic trained around the model,
one run of the self-checking testbench a case of tests/cases/logic_*.case.

Run by signoff as a command bench with no corner; `--case NAME` runs only the cases named.
"""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import block_runs, logic_report, spice, sv_files  # noqa: E402

# two simulations side by side; signoff gives this bench one core, and most of its CPU time is
# the block runs, which take two at a time too
PARALLEL = 2


def sources():
    """The logic of both dies and the model, each package first, then the testbench."""
    try:
        return sv_files.tree(ROOT, ["rtl", "model"]) + [ROOT / "benches/logic_tb.sv"]
    except sv_files.SourceError as error:
        raise spice.BenchError(str(error)) from None


def build(folder):
    """Verilates the testbench into folder/obj; returns the executable."""
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "--assert", "-j", "2", "-Wno-fatal",
               "--x-assign", "unique", "--x-initial", "unique", "-CFLAGS", "-O1",
               "--top-module", "logic_tb", "--Mdir", str(objects),
               *[str(path) for path in sources()]]
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise spice.BenchError(f"verilator failed, see {folder / 'build.log'}")
    return objects / "Vlogic_tb"


def cases(names):
    found = sorted((ROOT / "tests/cases").glob("logic_*.case"))
    if names:
        found = [path for path in found if path.stem in names]
        missing = set(names) - {path.stem for path in found}
        if missing:
            raise spice.BenchError(f"no case file for {', '.join(sorted(missing))}")
    if not found:
        raise spice.BenchError("no tests/cases/logic_*.case")
    return found


def run_cases(executable, params, paths, folder):
    """Each case in a process of its own, PARALLEL at a time; a case whose run ends without its
    result line (a $fatal, a crash) has a ReportError for a result."""
    results, queue, running = {}, list(paths), []
    while queue or running:
        while queue and len(running) < PARALLEL:
            path = queue.pop(0)
            log = open(folder / f"{path.stem}.log", "w")
            process = subprocess.Popen(
                [str(executable), f"+params={params}", f"+case={path}", f"+name={path.stem}",
                 "+verilator+seed+1"],
                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((path, process, log))
        path, process, log = running.pop(0)
        process.wait()
        log.close()
        text = (folder / f"{path.stem}.log").read_text()
        try:
            result = logic_report.case_result(text, path.stem)
            if process.returncode != 0:
                raise logic_report.ReportError(f"{path.stem}: exit code {process.returncode}")
            results[path.stem] = result
        except logic_report.ReportError as error:
            results[path.stem] = error
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", default=[])
    arguments = parser.parse_args()
    try:
        env = spice.bench_environment(["CORNER", "DIR", "HEADER", "NETLIST"])
    except spice.BenchError as error:
        sys.exit(f"logic: {error}")
    folder = Path(env["dir"]).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        params = folder / "params"
        blocks = block_runs.run(params)
        for name, value in blocks.items():
            print(f"logic: block run figure {name}: {value:.6g}")
        executable = build(folder)
        results = run_cases(executable, params, cases(arguments.case), folder)
        failures, count = logic_report.summary(results)
    except (spice.BenchError, logic_report.ReportError) as error:
        sys.exit(f"logic: {error}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, result in results.items():
        if isinstance(result, logic_report.CaseResult):
            print(f"logic: {name}: {result.failures} failed of {result.checks} checks, "
                  f"training {result.training_us:.3f} us, {result.words} words, "
                  f"{result.word_errors} word errors, {result.repaired} repaired")
        else:
            print(f"logic: {name}: no result ({result})")
    trained = [result.training_us for result in results.values()
               if isinstance(result, logic_report.CaseResult) and result.training_us > 0]
    if trained:
        print(f"training_us_max = {max(trained):.3f}")
    print(f"blocks_cpu_s = {blocks['cpu_s']:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
