import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

# marks of a failed run in ngspice's log
FAILURE_MARKS = ("Error", "error:", "aborted", "Timestep too small", "singular matrix")


class WrdataError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


def bench_environment(names):
    """The SIGNOFF_* settings of a command bench, by lower-case name; every one must be set."""
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set")
    return {name.lower(): os.environ["SIGNOFF_" + name] for name in names}


def init_text():
    """ngspice's start-up file for a run folder: one thread a run and the kit's BSIM-CMG model."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    return f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n"


def prepare_folder(folder):
    """Writes the folder's .spiceinit before any process starts there.

    ngspice reads the file as it starts, so a file rewritten in place under a starting process
    left it without the kit's model. An existing file with the right text is left untouched, and
    any other is replaced by a rename, so a reader sees either the old file or the new one whole.
    """
    folder = Path(folder)
    text = init_text()
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return path
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(temporary, path)
    return path


def idle_cores(loadavg="/proc/loadavg", cores=None):
    """Cores that no runnable task holds: the cores this process may use less the tasks that
    the kernel counts as runnable, the caller among them. An unreadable count gives none.

    The runs' results never depend on it; it only decides whether one more run starts beside
    those already running. BSIM-CMG runs took up to a third more CPU time each with twice as
    many runs as cores, so a bench starts a second run only on an idle core.
    """
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    try:
        runnable = int(Path(loadavg).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    return max(0, cores - max(0, runnable - 1))


def start_run(folder, name, text):
    """Writes a deck into its run folder and starts ngspice on it, one thread, with the kit's
    BSIM-CMG model loaded; returns the process, whose output goes to NAME.log."""
    folder = Path(folder)
    prepare_folder(folder)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.

    The first column is the scale (time or frequency). A complex vector takes two
    adjacent columns under the same name, real then imaginary, and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if _is_number(names[0]):
        raise WrdataError(f"{path}: no header line, set wr_vecnames before wrdata")
    if len(lines) < 2:
        raise WrdataError(f"{path}: header but no data rows")

    # numeric rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WrdataError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: non-numeric field in {' '.join(fields)}") from None
    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WrdataError(f"{path}:{lines[row + 1][0]}: {names[column]} is not finite")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        row = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise WrdataError(f"{path}:{lines[row + 1][0]}: {names[0]} does not increase "
                          f"(a sweep with several blocks, or too few digits, try set numdgt=12)")

    # pair complex columns
    data = {names[0]: scale}
    column = 1
    while column < len(names):
        name = names[column]
        if name in data:
            raise WrdataError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sample(t, v, times):
    """Linear interpolation of v(t) at times, all of which must lie inside t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("sample needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(times))):
        raise ValueError("sample got a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample needs a strictly increasing scale")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.6g} to {times.max():.6g} "
                         f"fall outside the data, {t[0]:.6g} to {t[-1]:.6g}")
    if np.iscomplexobj(v):
        return np.interp(times, t, v.real) + 1j * np.interp(times, t, v.imag)
    return np.interp(times, t, v)
