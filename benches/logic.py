#!/usr/bin/env python3
"""Logic bench: the model's block runs at tt, then both dies' logic trained around the model,
one run of the self-checking testbench a case of tests/cases/logic_*.case.

Run by signoff as a command bench with no corner; `--case NAME` runs only the cases named.
"""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import block_runs, logic_report, model_run, spice  # noqa: E402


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
        executable = model_run.build(folder)
        paths = model_run.case_files("logic_*.case", arguments.case)
        results = {name: result[0] if isinstance(result, tuple) else result
                   for name, result in model_run.run_cases(executable, params, paths,
                                                           folder).items()}
        failures, count = logic_report.summary(results)
    except (spice.BenchError, model_run.ModelError, logic_report.ReportError) as error:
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
