import math
import numbers

import numpy as np


class SettleError(ValueError):
    pass


def settle_time(times, volts, edge, final, band):
    """Seconds from the code edge to the last time volts is outside final ± band.

    The waveform is read as straight lines between samples, and its value at the
    edge counts as the first sample. The crossing is interpolated between the
    last sample outside and the next one, on the edge of the band that the
    waveform crossed. Returns 0.0 when the waveform is inside the band from the
    edge on; raises SettleError when the last sample is outside.
    """
    times, volts = _record(times, volts)
    edge = _number(edge, "edge")
    final = _number(final, "final value")
    band = _band(band)
    if not times[0] <= edge < times[-1]:
        raise SettleError(
            f"edge at {edge:.6g} s is outside the record, {times[0]:.6g} s to {times[-1]:.6g} s")
    return _settle(times, volts, edge, final, band, len(times), "the record")


def settle_chain(times, volts, edges, finals, band):
    """settle_time of each transition of a chained transient, in edge order.

    Transition i runs from edges[i] up to edges[i + 1], the last one to the end
    of the record, and is judged on its own window against finals[i]. Each
    window must hold at least 2 samples and end inside its band.
    """
    times, volts = _record(times, volts)
    edges = _trace(edges, "edges")
    finals = _trace(finals, "final values")
    band = _band(band)
    if len(edges) != len(finals):
        raise SettleError(f"{len(edges)} edges but {len(finals)} final values")
    if not np.all(np.diff(edges) > 0):
        raise SettleError("edges are not strictly increasing")
    if edges[0] < times[0] or edges[-1] >= times[-1]:
        raise SettleError(
            f"edges from {edges[0]:.6g} s to {edges[-1]:.6g} s do not lie within the record, "
            f"{times[0]:.6g} s to {times[-1]:.6g} s")

    settles = []
    for index, (edge, final) in enumerate(zip(edges, finals)):
        if index + 1 < len(edges):
            stop = int(np.searchsorted(times, edges[index + 1], side="left"))
        else:
            stop = len(times)
        first = int(np.searchsorted(times, edge, side="left"))
        count = stop - first
        if count < 2:
            noun = "sample" if count == 1 else "samples"
            raise SettleError(
                f"transition {index} at {edge:.6g} s holds {count} {noun}; at least 2 are needed")
        settles.append(_settle(times, volts, float(edge), float(final), band, stop,
                               f"transition {index}"))
    return settles


def edge_times(times, volts, threshold, rising=None):
    """Times where volts crosses threshold, interpolated between samples.

    rising=True keeps the rising crossings, rising=False the falling ones and
    None both. A sample exactly at the threshold counts as high. Raises
    SettleError when there is no such crossing.
    """
    times, volts = _record(times, volts)
    threshold = _number(threshold, "threshold")
    if rising is not None and not isinstance(rising, bool):
        raise SettleError(f"rising is {rising!r}; it is True, False or None")

    high = volts >= threshold
    up = ~high[:-1] & high[1:]
    down = high[:-1] & ~high[1:]
    if rising is None:
        picked, word = up | down, ""
    elif rising:
        picked, word = up, "rising "
    else:
        picked, word = down, "falling "
    index = np.flatnonzero(picked)
    if index.size == 0:
        raise SettleError(f"no {word}crossing of {threshold:.6g} V in the record")
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    crossings = times[index] + share * (times[index + 1] - times[index])
    return [float(value) for value in crossings]


def _settle(times, volts, edge, final, band, stop, name):
    first = int(np.searchsorted(times, edge, side="left"))
    window_t = times[first:stop]
    window_v = volts[first:stop]
    if times[first] > edge:
        window_t = np.concatenate(([edge], window_t))
        window_v = np.concatenate(([np.interp(edge, times, volts)], window_v))

    outside = np.flatnonzero(np.abs(window_v - final) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(window_v) - 1:
        raise SettleError(
            f"{name} is not settled: {window_v[-1]:.6g} V at {window_t[-1]:.6g} s "
            f"is outside {final:.6g} V ± {band:.3g} V")

    # crossed edge of the band
    level = final + band if window_v[last] > final else final - band
    share = (level - window_v[last]) / (window_v[last + 1] - window_v[last])
    crossing = window_t[last] + share * (window_t[last + 1] - window_t[last])
    return float(crossing - edge)


def _record(times, volts):
    times = _trace(times, "times")
    volts = _trace(volts, "volts")
    if len(times) != len(volts):
        raise SettleError(f"{len(times)} times but {len(volts)} volts")
    if len(times) < 2:
        raise SettleError("the record holds one sample; at least 2 are needed")
    if not np.all(np.diff(times) > 0):
        raise SettleError("times are not strictly increasing")
    return times, volts


def _trace(values, name):
    if values is None:
        raise SettleError(f"no {name}")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise SettleError(f"{name} are not a list of numbers") from error
    if array.dtype.kind not in "iuf":
        raise SettleError(f"{name} are not numbers")
    if array.ndim != 1:
        raise SettleError(f"{name} are not a flat list")
    if array.size == 0:
        raise SettleError(f"{name} are empty")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise SettleError(f"{name} hold a value that is not a finite number")
    return array


def _number(value, name):
    if isinstance(value, (str, bytes, bool)) or not isinstance(value, numbers.Real):
        raise SettleError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SettleError(f"{name} is not a finite number")
    return value


def _band(band):
    band = _number(band, "band")
    if not band > 0:
        raise SettleError(f"band is {band:.6g} V; it must be above zero")
    return band


def settle_window(times, volts, edge, stop, band, tail):
    """Settling of one held code, judged against the final value that its tail points to.

    The window runs from edge to stop. The final value is extrapolated from the samples at
    stop - 2 tail, stop - tail and stop (read on straight lines between samples) as the
    limit of a decaying exponential through them; a tail flatter than band / 32 is its own
    final value. Returns (seconds, final): seconds is None when the window ends outside
    final ± band, or when its tail neither lies flat nor decays toward one value, so that
    the hold is a lower bound of the settling time.
    """
    times, volts = _record(times, volts)
    edge = _number(edge, "edge")
    stop = _number(stop, "stop")
    band = _band(band)
    tail = _number(tail, "tail")
    if not tail > 0:
        raise SettleError(f"tail is {tail:.6g} s; it must be above zero")
    if not times[0] <= edge < stop - 2 * tail:
        raise SettleError(
            f"window from {edge:.6g} s to {stop:.6g} s holds no tail of 2 x {tail:.6g} s after its edge")
    if stop > times[-1] * (1 + 1e-12):
        raise SettleError(f"window ends at {stop:.6g} s, after the record's end at {times[-1]:.6g} s")
    stop = min(stop, float(times[-1]))
    inside = (times > edge) & (times < stop)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"window from {edge:.6g} s to {stop:.6g} s holds under 2 samples")

    v0, v1, v2 = np.interp([stop - 2 * tail, stop - tail, stop], times, volts)
    first, second = v1 - v0, v2 - v1
    if abs(v2 - v0) <= band / 32:
        final = float(v2)
    elif first * second > 0 and abs(second) < abs(first):
        ratio = second / first
        final = float(v2 + second * ratio / (1 - ratio))
    else:
        return None, float(v2)
    if abs(v2 - final) > band:
        return None, final

    window_t = np.concatenate(([edge], times[inside], [stop]))
    window_v = np.concatenate((np.interp([edge], times, volts), volts[inside],
                               np.interp([stop], times, volts)))
    return _settle(window_t, window_v, edge, final, band, len(window_t), "the window"), final
