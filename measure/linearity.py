import math


class LinearityError(ValueError):
    pass


def linearity(volts):
    """Figures of levels V[0..N] in code order, against the line through V[0] and V[N].

    Returns inl_lsb and dnl_lsb (worst absolute error in LSB of that line) and
    monotonic (1 when every step rises, else 0).
    """
    if volts is None:
        raise LinearityError("no levels")
    levels = [float(value) for value in volts]
    if len(levels) < 3:
        raise LinearityError(f"{len(levels)} levels; at least 3 are needed")
    if not all(math.isfinite(value) for value in levels):
        raise LinearityError("a level is not a finite number")
    steps = len(levels) - 1
    lsb = (levels[-1] - levels[0]) / steps
    if not lsb > 0:
        raise LinearityError("the last level is not above the first")
    inl = [(value - levels[0]) / lsb - code for code, value in enumerate(levels)]
    dnl = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(steps)]
    rises = all(levels[code + 1] > levels[code] for code in range(steps))
    return {
        "inl_lsb": max(abs(value) for value in inl),
        "dnl_lsb": max(abs(value) for value in dnl),
        "monotonic": 1 if rises else 0,
        "lsb_v": lsb,
    }
