import numbers
from collections import namedtuple

import numpy as np

CODES = 256
OUTPUTS = ("REF0", "REF1")

# A reading of the full form: the lowest and highest value it can take, and whether a swept
# code read it (low == high) or it is bounded from the tap nets
Position = namedtuple("Position", "code output tap low high swept")
Bound = namedtuple("Bound", "inl_lsb inl_at dnl_lsb dnl_at monotonic error_low error_high")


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


def reading_tap(code, output):
    """Tap that output 0 (REF0) or 1 (REF1) reads at a code."""
    return code + (code & 1) if output == 0 else code | 1


def full_positions(ref0, ref1):
    """Readings of all 256 codes as positions, (lower, upper), each list in code order."""
    ref0 = _readings(ref0, "REF0")
    ref1 = _readings(ref1, "REF1")
    lower, upper = [], []
    for code in range(CODES):
        for output, value in enumerate((ref0[code], ref1[code])):
            tap = reading_tap(code, output)
            position = Position(code, OUTPUTS[output], tap, float(value), float(value), True)
            (lower if tap == code else upper).append(position)
    return lower, upper


def bound(lower, upper, error_low=0.0, error_high=0.0, snapshots=None):
    """INL, DNL and monotonic of the full form, bounded from above (INL, DNL) and below
    (monotonic) by the readings' ranges. The terminal line runs through T0 at code 0 and T256
    at code 255, which must be swept.

    snapshots, {swept code: 257 tap voltages}, narrows a step between two unswept readings of
    one row: the tap nets drift together with the selected row, so such a step is taken within
    each tap snapshot of that row's swept codes and widened by the decoder error's range. Every
    other step takes each end's whole range.
    """
    if not (lower[0].swept and upper[-1].swept):
        raise DacError("codes 0 and 255 must be swept: they set the terminal line")
    first, last = lower[0].low, upper[-1].low
    lsb = (last - first) / CODES
    if not lsb > 0:
        raise DacError("T256 (REF0 at code 255) does not read above T0 (REF0 at code 0)")

    # INL, each reading at its worst end
    inl, inl_at = -1.0, None
    for position in lower + upper:
        ideal = first + lsb * position.tap
        worst = max(abs(position.low - ideal), abs(position.high - ideal)) / lsb
        if worst > inl:
            inl, inl_at = worst, position

    # DNL and monotonic over the full form's three step sets
    pairs = [(lower[k], lower[k + 1]) for k in range(CODES - 1)]
    pairs += [(upper[k], upper[k + 1]) for k in range(CODES - 1)]
    pairs += [(lower[k], upper[k]) for k in range(CODES)]
    dnl, dnl_at, rising = -1.0, None, 1
    for below, above in pairs:
        step_low, step_high = _step(below, above, error_low, error_high, snapshots)
        worst = max(abs(step_low / lsb - 1), abs(step_high / lsb - 1))
        if worst > dnl:
            dnl, dnl_at = worst, (below, above)
        if not step_low > 0:
            rising = 0
    return Bound(inl, inl_at, dnl, dnl_at, rising, error_low / lsb, error_high / lsb)


def _step(below, above, error_low, error_high, snapshots):
    """Lowest and highest value of the step from one reading to the next."""
    row = below.code // 8
    same_row = [taps for code, taps in (snapshots or {}).items() if code // 8 == row]
    if below.swept or above.swept or above.code // 8 != row or not same_row:
        return above.low - below.high, above.high - below.low
    steps = [taps[above.tap] - taps[below.tap] for taps in same_row]
    spread = error_high - error_low
    return min(steps) - spread, max(steps) + spread
