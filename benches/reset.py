#!/usr/bin/env python3
"""Reset test: both dies held in reset and released under Icarus, every output bit watched for
an unknown value. Run by signoff as a command bench with no corner."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane import logic_report, sv_files  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rtl = sv_files.tree(ROOT, ["rtl"])
    except sv_files.SourceError as error:
        sys.exit(f"reset: {error}")
    sources = [str(path) for path in rtl] + [str(ROOT / "benches/reset_tb.sv")]

    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", "reset.vvp", *sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"reset: iverilog failed, see {folder / 'compile.log'}")
    ran = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"reset: vvp exit code {ran.returncode}, see {folder / 'run.log'}")
    try:
        unknown, checked = logic_report.reset_result(ran.stdout)
    except logic_report.ReportError as error:
        sys.exit(f"reset: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
