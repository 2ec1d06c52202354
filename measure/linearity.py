import numpy as np


class LinearityError(ValueError):
    pass


def linearity(volts):
    """Figures of levels V[0..N] in code order, against the line through V[0] and V[N].

    Returns inl_lsb and dnl_lsb (worst absolute error in LSB of that line) and
    monotonic (1 when every step rises, else 0).
    """
    if volts is None:
        raise LinearityError("no levels")
    levels = np.asarray(volts, dtype=float)
    if levels.ndim != 1:
        raise LinearityError("the levels are not a flat sequence")
    if levels.size < 3:
        raise LinearityError(f"{levels.size} levels; at least 3 are needed")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("a level is not a finite number")
    codes = np.arange(levels.size)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise LinearityError("the last level is not above the first")
    inl = (levels - levels[0]) / lsb - codes
    steps = np.diff(levels)
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "monotonic": 1 if np.all(steps > 0) else 0,
        "lsb_v": float(lsb),
    }
