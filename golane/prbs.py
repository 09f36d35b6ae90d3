import numpy as np


def _check_seed(seed):
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value, got {seed!r}")


def _shift(state):
    new = ((state >> 6) ^ (state >> 5)) & 1
    return ((state << 1) | new) & 0x7F, new


def prbs7(n, seed=0x7F):
    """n bits of x^7 + x^6 + 1, each the bit shifted into the register.

    The register shifts left and bit 6 of the seed is the oldest bit.
    """
    _check_seed(seed)
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    state = int(seed)
    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        state, bits[k] = _shift(state)
    return bits


def prbs7_period(seed=0x7F):
    """Shifts until the register returns to its seed."""
    _check_seed(seed)
    state = int(seed)
    for count in range(1, 2**7):
        state, _ = _shift(state)
        if state == seed:
            return count
    raise RuntimeError(f"PRBS7 register never returned to seed {seed:#x}")
