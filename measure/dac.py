import math
import numbers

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

    # lower and upper outputs
    lower = [ref0[k] if k % 2 == 0 else ref1[k] for k in range(CODES)]
    upper = [ref1[k] if k % 2 == 0 else ref0[k] for k in range(CODES)]

    # terminal line
    lsb = (upper[-1] - lower[0]) / CODES
    if not lsb > 0:
        raise DacError("T256 (REF0 at code 255) does not read above T0 (REF0 at code 0)")

    # INL, one reading at a time
    inl = [(value - lower[0]) / lsb - k for k, value in enumerate(lower)]
    inl += [(value - lower[0]) / lsb - (k + 1) for k, value in enumerate(upper)]

    # DNL and monotonic over three step sets
    steps = [lower[k + 1] - lower[k] for k in range(CODES - 1)]
    steps += [upper[k + 1] - upper[k] for k in range(CODES - 1)]
    steps += [upper[k] - lower[k] for k in range(CODES)]
    return {
        "inl_lsb": max(abs(value) for value in inl),
        "dnl_lsb": max(abs(step / lsb - 1) for step in steps),
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "lsb_v": lsb,
    }


def _readings(values, name):
    if values is None:
        raise DacError(f"no {name} readings")
    if isinstance(values, (str, bytes)):
        raise DacError(f"{name} readings are text, not numbers")
    try:
        values = list(values)
    except TypeError as error:
        raise DacError(f"{name} readings are not a sequence") from error
    if len(values) != CODES:
        raise DacError(f"{len(values)} {name} readings; one per code, {CODES}, are needed")
    readings = []
    for k, value in enumerate(values):
        if isinstance(value, (str, bytes, bool)) or not isinstance(value, numbers.Real):
            raise DacError(f"{name} at code {k} is {value!r}, not a number")
        value = float(value)
        if not math.isfinite(value):
            raise DacError(f"{name} at code {k} is not a finite number")
        readings.append(value)
    return readings
