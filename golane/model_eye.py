"""The model's eye at the sampler input, on the bits that a transistor lane run sent.

benches/model_eye_tb.sv prints the model's line voltage for a lane and its two neighbours,
each stream launched at its own time; the eye is then folded by golane.eye as the lane's is.
"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from golane import eye, model_params
from golane.bits import as_bits

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_params.sv", ROOT / "benches" / "model_eye_tb.sv"]
STREAMS = ("own", "left", "right")

# the program's grid; a UI holds 83 points
STEP_PS = 1.0


class ModelEyeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stream:
    name: str
    launch_ps: float
    bits: np.ndarray


def build(folder):
    """Compiles the program under Icarus into folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_eye.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_eye_tb", "-o", str(program),
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelEyeError(f"iverilog failed: {done.stderr.strip()}")
    return program


def stimulus_text(streams, from_ps, to_ps, step_ps=STEP_PS, ripple_phase_rad=0.0):
    names = [stream.name for stream in streams]
    if "own" not in names or len(set(names)) != len(names) or set(names) - set(STREAMS):
        raise ModelEyeError(f"streams must be own and at most left and right once, got {names}")
    lines = [f"from_ps {from_ps:.3f}", f"to_ps {to_ps:.3f}", f"step_ps {step_ps:.4f}",
             f"ripple_phase_rad {ripple_phase_rad:.6f}"]
    for stream in streams:
        text = "".join(str(bit) for bit in as_bits(stream.bits))
        lines.append(f"stream {stream.name} {stream.launch_ps:.4f} {text}")
    return "\n".join(lines) + "\n"


def line_voltage(program, params, streams, from_ps, to_ps, folder, name="model_eye"):
    """The model's line voltage in mV from from_ps to to_ps; returns (t_ps, v_mv)."""
    folder = Path(folder)
    stimulus = folder / f"{name}.txt"
    stimulus.write_text(stimulus_text(streams, from_ps, to_ps))
    done = subprocess.run(["vvp", "-n", str(program), f"+params={params}",
                           f"+stimulus={stimulus}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return parse(done.stdout, done.returncode)


def parse(output, returncode=0):
    if returncode != 0 or "FATAL" in output.upper():
        lines = [line for line in output.splitlines() if "model_eye" in line or "FATAL" in line]
        raise ModelEyeError(f"the model eye program failed: {' '.join(lines[-2:]) or returncode}")
    rows, points = [], None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "points":
            points = int(fields[1])
        elif len(fields) == 2:
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ModelEyeError(f"unreadable line {line!r}") from None
    if points is None or points != len(rows) or points < 2:
        raise ModelEyeError(f"the program printed {len(rows)} points, its count says {points}")
    t, v = np.array(rows).T
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ModelEyeError("the line voltage holds a non-finite value or a time out of order")
    return t, v


def pulse_peak_ps(params):
    """Time of the pulse's peak from its launch, in ps."""
    model, pulse, _ = model_params.read(params)
    return model["pulse_t0_ps"] + int(np.argmax(pulse)) * model["pulse_dt_ps"]
