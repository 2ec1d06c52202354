import numbers

import numpy as np

CODES = 256


class DacError(ValueError):
    pass


def code_taps(k):
    """Taps (REF0, REF1) that code k connects: REF0 = T[k + D0], REF1 = T[k | 1]."""
    if isinstance(k, bool) or not isinstance(k, numbers.Integral):
        raise DacError(f"code {k!r} is not an integer")
    if not 0 <= k < CODES:
        raise DacError(f"code {k} is outside 0..{CODES - 1}")
    k = int(k)
    return k + (k & 1), k | 1


def dac_linearity(ref0, ref1):
    """Figures of REF0 and REF1 read at the 256 codes, in code order.

    Terminal-based: the line runs through T0 (REF0 at code 0) and T256 (REF0 at
    code 255). Every reading is judged on its own against the tap it should be.
    DNL and monotonic cover the lower output between codes, the upper output
    between codes and upper minus lower within each code.
    Returns inl_lsb, dnl_lsb (worst absolute error in LSB), monotonic (1 when
    every one of those steps rises, else 0) and lsb_v.
    """
    ref0 = _readings(ref0, "REF0")
    ref1 = _readings(ref1, "REF1")
    codes = np.arange(CODES)

    # lower and upper outputs
    even = codes % 2 == 0
    lower = np.where(even, ref0, ref1)
    upper = np.where(even, ref1, ref0)

    # terminal line
    lsb = (upper[-1] - lower[0]) / CODES
    if not lsb > 0:
        raise DacError("T256 (REF0 at code 255) does not read above T0 (REF0 at code 0)")

    # INL, one reading at a time
    inl = np.concatenate(((lower - lower[0]) / lsb - codes, (upper - lower[0]) / lsb - (codes + 1)))

    # DNL and monotonic over three step sets
    steps = np.concatenate((np.diff(lower), np.diff(upper), upper - lower))
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "monotonic": 1 if np.all(steps > 0) else 0,
        "lsb_v": float(lsb),
    }


def _readings(values, name):
    if values is None:
        raise DacError(f"no {name} readings")
    if isinstance(values, (str, bytes)):
        raise DacError(f"{name} readings are text, not numbers")
    if isinstance(values, np.ndarray) and values.ndim != 1:
        raise DacError(f"{name} readings are not a flat sequence")
    try:
        values = list(values)
    except TypeError as error:
        raise DacError(f"{name} readings are not a sequence") from error
    if len(values) != CODES:
        raise DacError(f"{len(values)} {name} readings; one per code, {CODES}, are needed")
    for k, value in enumerate(values):
        if isinstance(value, (str, bytes, bool, np.bool_)) or not isinstance(value, numbers.Real):
            raise DacError(f"{name} at code {k} is {value!r}, not a number")
    readings = np.array(values, dtype=float)
    bad = np.flatnonzero(~np.isfinite(readings))
    if bad.size:
        raise DacError(f"{name} at code {bad[0]} is not a finite number")
    return readings
