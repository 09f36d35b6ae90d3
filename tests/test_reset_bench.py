import subprocess
from pathlib import Path

from golane import logic_report

ROOT = Path(__file__).resolve().parent.parent


def test_reset_bench_counts_unknown_outputs(tmp_path):
    sources = [ROOT / "rtl/golane_pkg.sv", ROOT / "tests/rtl/reset_stub_dies.sv",
               ROOT / "benches/reset_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(tmp_path / "stub.vvp"),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "stub.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr

    # two outputs never reset, one unknown only after the release
    assert logic_report.reset_result(ran.stdout) == (3, 2348)
