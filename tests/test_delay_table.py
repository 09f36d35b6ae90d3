import subprocess
import sys

import pytest

from golane.delay_table import TableError, figures, read_table

from conftest import ROOT


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "golane.delay_table", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def test_linear(cases):
    result = figures(read_table(cases / "delay_linear.txt"))
    assert result["range_ps"] == pytest.approx(94 * 1.25, abs=1e-9)
    assert result["largest_step_ps"] == pytest.approx(1.25, abs=1e-9)
    assert result["reversals"] == 0


def test_one_reversal(cases):
    result = figures(read_table(cases / "delay_one_reversal.txt"))
    assert result["reversals"] == 1
    assert result["largest_step_ps"] == pytest.approx(1.75, abs=1e-9)
    assert result["range_ps"] == pytest.approx(116.25, abs=1e-9)


def test_large_step(cases):
    result = figures(read_table(cases / "delay_large_step.txt"))
    assert result["largest_step_ps"] == pytest.approx(8.25, abs=1e-9)
    assert result["range_ps"] == pytest.approx(94 * 1.25 + 7, abs=1e-9)
    assert result["reversals"] == 0


@pytest.mark.parametrize("name", ["delay_steps_small_first.txt", "delay_steps_large_first.txt"])
def test_largest_of_unequal_steps(cases, name):
    result = figures(read_table(cases / name))
    assert result["largest_step_ps"] == pytest.approx(5.0, abs=1e-9)
    assert result["range_ps"] == pytest.approx(100.0, abs=1e-9)


def test_flat_step_counts_as_reversal():
    delays = [100.0 + k for k in range(95)]
    delays[90] = delays[89]
    delays[91:] = [d - 1 for d in delays[91:]]
    assert figures(delays)["reversals"] == 1


def test_falling_table_gives_negative_range():
    result = figures([300.0 - 2 * k for k in range(95)])
    assert result["range_ps"] == pytest.approx(-188.0, abs=1e-9)
    assert result["reversals"] == 94


@pytest.mark.parametrize("name, message", [
    ("delay_missing_code.txt", "1 codes missing: 40"),
    ("delay_duplicate_code.txt", "code 40 appears twice"),
    ("delay_garbled.txt", "not a number"),
    ("delay_empty.txt", "empty"),
    ("delay_absent.txt", "no such file"),
])
def test_bad_tables_fail(cases, name, message):
    with pytest.raises(TableError, match=message):
        read_table(cases / name)
    done = run(cases / name)
    assert done.returncode != 0
    assert message in done.stderr
    assert "range_ps" not in done.stdout


def test_prints_figures(cases):
    done = run(cases / "delay_linear.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["range_ps = 117.5000", "largest_step_ps = 1.2500", "reversals = 0"]


def test_reads_run_folder(cases, scratch):
    (scratch / "delay_table.txt").write_text((cases / "delay_large_step.txt").read_text())
    done = run(env={"SIGNOFF_DIR": str(scratch), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "largest_step_ps = 8.2500" in done.stdout


def test_no_table_given():
    done = run(env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_table_of_another_length(cases, scratch):
    longer = scratch / "longer.txt"
    longer.write_text("".join(f"{k} {150 + 1.25 * k:.4f}\n" for k in range(128)))
    assert len(read_table(longer, codes=None)) == 128
    with pytest.raises(TableError, match="not one of 0 to 94"):
        read_table(longer)
    assert len(read_table(cases / "delay_linear.txt", codes=None)) == 95
    with pytest.raises(TableError, match="1 codes missing: 40"):
        read_table(cases / "delay_missing_code.txt", codes=None)
