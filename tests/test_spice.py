import os

import numpy as np
import pytest

from golane import spice
from golane.spice import WrdataError, read_wrdata, sample

RESISTANCE = 1e3
CAPACITANCE = 10e-15


def write(path, text):
    path.write_text(text)
    return path


def test_transient_columns(cases):
    data = read_wrdata(cases / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(200e-12)
    assert data["v(in)"].max() == pytest.approx(0.7)

    # vin delivers current into r1, so ngspice reports it negative
    expected = -(data["v(in)"] - data["v(out)"]) / RESISTANCE
    assert np.allclose(data["i(vin)"], expected, rtol=0, atol=2e-9)
    assert data["i(vin)"].min() < -0.3e-3


def test_ac_columns_are_complex(cases):
    data = read_wrdata(cases / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    response = 1 / (1 + 2j * np.pi * data["frequency"] * RESISTANCE * CAPACITANCE)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], response, rtol=1e-6)
    assert np.all(data["v(in)"] == 1)


def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(t, v, [0.5, 2.0, 3.0]), [1.0, 0.0, -2.0])


def test_sample_outside_fails():
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1.0], [0.0, 1.0], [-0.1])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a)\n", "no data"),
    (" 0 1\n 1 2\n", "no header"),
    (" time v(a)\n 0 1\n 1 2 3\n", "3 fields under 2"),
    (" time v(a)\n 0 1\n 1\n", "1 fields under 2"),
    (" time v(a)\n 0 1\n 1 x\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1 nan\n", "not finite"),
    (" time v(a)\n 0 1\n 1 -inf\n", "not finite"),
    (" time v(a)\n 0 1\n 1 2\n 1 3\n", "does not increase"),
    (" time v(a)\n 0 1\n 2 2\n 1 3\n", "does not increase"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n 1 2 3 4\n", "twice"),
])
def test_garbled_file_fails(scratch, text, message):
    path = write(scratch / "wrdata_garbled.txt", text)
    with pytest.raises(WrdataError, match=message):
        read_wrdata(path)


def test_missing_file_fails(scratch):
    with pytest.raises(FileNotFoundError):
        read_wrdata(scratch / "no_such_wrdata.txt")


def test_bench_environment_reads_every_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert spice.bench_environment(["CORNER", "VDD"]) == {"corner": "ss", "vdd": "0.665"}


def test_bench_environment_names_what_is_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_WIRE", "")
    with pytest.raises(spice.BenchError, match="SIGNOFF_VDD, SIGNOFF_WIRE"):
        spice.bench_environment(["CORNER", "VDD", "WIRE"])


def test_start_run_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.BenchError, match="PDK_ROOT"):
        spice.start_run(tmp_path, "deck", "* title\n.end\n")
    assert not (tmp_path / "deck.sp").exists()


def _no_ngspice(monkeypatch, started):
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    class Process:
        def __init__(self, command, cwd, stdout, stderr):
            started.append((command, cwd))
            stdout.close()

    monkeypatch.setattr(spice.subprocess, "Popen", Process)


def test_second_start_leaves_the_init_file_untouched(monkeypatch, tmp_path):
    started = []
    _no_ngspice(monkeypatch, started)
    spice.start_run(tmp_path, "word0", "* first\n.end\n")
    init = tmp_path / ".spiceinit"
    os.utime(init, ns=(1_000_000_000, 1_000_000_000))
    before = init.stat()

    # a rewrite in place, even of the same text, would move the time stamp
    spice.start_run(tmp_path, "word1", "* second\n.end\n")
    after = init.stat()
    assert (after.st_ino, after.st_mtime_ns, after.st_size) == \
        (before.st_ino, before.st_mtime_ns, before.st_size)
    assert "osdi /nokit/asap7/models/osdi/bsimcmg.osdi" in init.read_text()
    assert [command[-1] for command, _ in started] == ["word0.sp", "word1.sp"]


def test_stale_init_file_is_replaced_whole(monkeypatch, tmp_path):
    _no_ngspice(monkeypatch, [])
    init = tmp_path / ".spiceinit"
    init.write_text("set num_threads=8\n")
    inode = init.stat().st_ino
    keep = open(init)  # a process still reading the old file keeps all of it
    spice.start_run(tmp_path, "deck", "* title\n.end\n")
    assert keep.read() == "set num_threads=8\n"
    keep.close()
    assert init.read_text().startswith("set num_threads=1\n")
    assert init.stat().st_ino != inode
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit")] == \
        [".spiceinit"]


@pytest.mark.parametrize("line, idle", [
    ("0.50 0.40 0.30 3/200 1234\n", 6),
    ("9.10 8.80 7.00 12/300 1234\n", 0),
    ("1.00 1.00 1.00 1/90 1234\n", 8),
])
def test_idle_cores_counts_runnable_tasks_but_the_caller(tmp_path, line, idle):
    path = tmp_path / "loadavg"
    path.write_text(line)
    assert spice.idle_cores(path, cores=8) == idle


@pytest.mark.parametrize("line", ["0.50 0.40 0.30\n", "0.50 0.40 0.30 x/200 1\n", ""])
def test_idle_cores_unreadable_gives_none(tmp_path, line):
    path = tmp_path / "loadavg"
    path.write_text(line)
    assert spice.idle_cores(path, cores=8) == 0
    assert spice.idle_cores(tmp_path / "missing", cores=8) == 0
