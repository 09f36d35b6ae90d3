"""Delay-line thermometer pins of a code, and the samplers' middle trim code."""

from golane.delay_table import CODES


# middle trim code (10000), at which the detector and aperture runs hold the samplers
MIDDLE_TRIM = 16


class CodeError(ValueError):
    pass


def thermometer(code):
    """(pin, level) of the delay line's thermometer pins u1 to u94 at a code: pin u_k is high
    for every code from k."""
    if not 0 <= code < CODES or code != int(code):
        raise CodeError(f"delay code {code!r} is not one of 0 to {CODES - 1}")
    return [(f"u{unit}", unit <= code) for unit in range(1, CODES)]
