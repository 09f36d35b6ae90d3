import subprocess
from pathlib import Path

import pytest

from golane import sv_files

ROOT = Path(__file__).resolve().parent.parent


def rtl_sources():
    return [str(path) for path in sv_files.tree(ROOT, ["rtl"])]


@pytest.mark.parametrize("top", ["tx_die", "rx_die"])
def test_die_lints_clean(top):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top, *rtl_sources()],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


def test_dies_compile_under_icarus(tmp_path):
    for top in ("tx_die", "rx_die"):
        done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(tmp_path / f"{top}.vvp"),
                               *rtl_sources()], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 0 and not done.stderr.strip(), done.stderr
