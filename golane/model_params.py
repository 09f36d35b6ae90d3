"""The block runs' parameter folder, as the real-number model reads it."""

from pathlib import Path

import numpy as np

MODEL = "model.txt"
PULSE = "pulse_mv.txt"
CROSSTALK = "xtalk_mv.txt"

CLOCK_CODES = (0, 12, 24, 35, 47, 59, 71, 83, 94)
TRIM_CODES = (0, 8, 16, 24, 31)

KEYS = (["vdd_mv", "ui_ps", "vref_mv", "baseline_mv", "pulse_dt_ps", "pulse_t0_ps", "pulse_n",
         "xtalk_n", "flight_ps"]
        + [f"clock_ps_c{code}" for code in CLOCK_CODES] + ["ckd_duty_pct"]
        + [f"trim_mv_c{code}" for code in TRIM_CODES]
        + ["aperture_ps", "det_gain_mv_per_ps", "det_offset_ps", "det_comp_offset_mv",
           "det_polarity", "ripple_mv_pp", "ripple_mhz", "drift_fast_ps", "drift_slow_ps",
           "ckd_slope_mv_per_ps"])

# keys whose value is a count or a sign, written as an integer
WHOLE = ("pulse_n", "xtalk_n", "det_polarity")


class ParamsError(ValueError):
    pass


def number(value, key):
    if key in WHOLE:
        if value != int(value):
            raise ParamsError(f"{key} is {value}, not a whole number")
        return f"{int(value)}"
    return f"{value:.6f}"


def write(folder, model, pulse_mv, crosstalk_mv):
    """Writes the three files; every key must be present, finite and consistent with the
    sample files' lengths."""
    folder = Path(folder)
    missing = [key for key in KEYS if key not in model]
    unknown = [key for key in model if key not in KEYS]
    if missing or unknown:
        raise ParamsError(f"model keys missing {missing}, unknown {unknown}")
    for key in KEYS:
        if not np.isfinite(model[key]):
            raise ParamsError(f"{key} is not finite")
    columns = {PULSE: np.asarray(pulse_mv, dtype=float),
               CROSSTALK: np.asarray(crosstalk_mv, dtype=float)}
    for (name, values), key in zip(columns.items(), ("pulse_n", "xtalk_n")):
        if values.ndim != 1 or values.size != model[key] or not np.all(np.isfinite(values)):
            raise ParamsError(f"{name} holds {values.size} finite samples, not {key} "
                              f"= {model[key]}")
    if model["det_polarity"] not in (1, -1):
        raise ParamsError(f"det_polarity is {model['det_polarity']}, not +1 or -1")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / MODEL).write_text("".join(f"{key} {number(model[key], key)}\n" for key in KEYS))
    for name, values in columns.items():
        (folder / name).write_text("".join(f"{value:.6f}\n" for value in values))


def read(folder):
    """The model's keys and the two sample columns of a parameter folder, checked as the model
    checks them: every key once, no other, plain decimal numbers."""
    folder = Path(folder)
    model = {}
    for number_, line in enumerate(read_lines(folder / MODEL), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ParamsError(f"{MODEL}:{number_}: not one key and one value")
        key, text = fields
        if key not in KEYS:
            raise ParamsError(f"{MODEL}:{number_}: unknown key {key}")
        if key in model:
            raise ParamsError(f"{MODEL}:{number_}: {key} appears twice")
        model[key] = decimal(text, f"{MODEL}:{number_}")
    missing = [key for key in KEYS if key not in model]
    if missing:
        raise ParamsError(f"{MODEL}: no {', '.join(missing)}")
    columns = []
    for name, key in ((PULSE, "pulse_n"), (CROSSTALK, "xtalk_n")):
        values = [decimal(line.strip(), f"{name}:{k}")
                  for k, line in enumerate(read_lines(folder / name), 1)]
        if len(values) != model[key]:
            raise ParamsError(f"{name} holds {len(values)} lines, not {key} = {model[key]:g}")
        columns.append(np.array(values))
    return model, columns[0], columns[1]


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}") from None


def decimal(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value) or text.lower().startswith(("n", "i", "+i", "-i")):
        raise ParamsError(f"{where}: {text!r} is not a finite number")
    return value
