import math

import numpy as np
import pytest

from measure.rawfile import read
from measure.settling import SettleError, edge_times, settle_chain, settle_time
from raw_cases import run_case

LSB = 1.4 / 256
BAND = LSB / 2
NS = 1e-9
PS = 1e-12


def decay(final, step, tau, edge=10 * NS, stop=400 * NS, dt=PS):
    """Held at final + step until edge, then final + step * exp(-(t - edge) / tau)."""
    times = np.arange(round(stop / dt) + 1) * dt
    since = np.clip(times - edge, 0, None)
    return times, final + step * np.exp(-since / tau)


def chain(levels, taus, edges, stop, dt=10 * PS):
    """One pole per transition, each starting from where the last one had got to.

    Returns times, volts and each transition's exact settle time to BAND.
    """
    times = np.arange(round(stop / dt) + 1) * dt
    volts = np.full(times.shape, float(levels[0]))
    start = levels[0]
    exact = []
    for index, (edge, final, tau) in enumerate(zip(edges, levels[1:], taus)):
        end = edges[index + 1] if index + 1 < len(edges) else math.inf
        span = (times >= edge) & (times < end)
        volts[span] = final + (start - final) * np.exp(-(times[span] - edge) / tau)
        exact.append(tau * math.log(abs(start - final) / BAND))
        if end < math.inf:
            start = final + (start - final) * math.exp(-(end - edge) / tau)
    return times, volts, exact


# SINGLE POLE

@pytest.mark.parametrize("final, step, tau", [
    (1.0, -0.8, 20 * NS),
    (0.6, 0.4, 35 * NS),
    (1.5, -1.3, 15 * NS),
    (0.3, 1.3, 15 * NS),
    (0.2, 0.003, 10 * NS),
], ids=["rise_800mV", "fall_400mV", "rise_1300mV", "fall_1300mV", "fall_just_past_band"])
def test_exponential(final, step, tau):
    times, volts = decay(final, step, tau)
    exact = tau * math.log(abs(step) / BAND)
    assert settle_time(times, volts, 10 * NS, final, BAND) == pytest.approx(exact, abs=PS)


def test_edge_between_samples():
    edge = 10.0004 * NS
    times, volts = decay(1.0, -0.8, 20 * NS, edge=edge)
    exact = 20 * NS * math.log(0.8 / BAND)
    assert settle_time(times, volts, edge, 1.0, BAND) == pytest.approx(exact, abs=PS)


def test_step_inside_band_is_zero():
    times, volts = decay(1.0, 0.9 * BAND, 20 * NS)
    assert settle_time(times, volts, 10 * NS, 1.0, BAND) == 0.0


# The sample before the edge is outside and the one after it inside: the line
# between them crosses 1.25 V at 2.0 ns, 0.5 ns after the edge at 1.5 ns.
def test_crossing_just_after_edge():
    times = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    volts = [1.5, 1.5, 1.0, 1.0]
    assert settle_time(times, volts, 1.5 * NS, 1.0, 0.25) == pytest.approx(0.5 * NS, abs=1e-18)


# BAND EDGES AT THE LAST SAMPLE

# Outside at 3 bands until 9 ns, then 0.999 band at 10 ns: the crossing of the
# band edge lies 2 / 2.001 of the way from 9 ns to 10 ns.
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_last_sample_just_inside(side):
    times = np.arange(11) * NS
    volts = np.full(11, 1.0 + side * 3 * BAND)
    volts[-1] = 1.0 + side * 0.999 * BAND
    settle = settle_time(times, volts, 0.0, 1.0, BAND)
    assert settle == pytest.approx((9 + 2 / 2.001) * NS, abs=1e-18)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_last_sample_just_outside(side):
    times = np.arange(11) * NS
    volts = np.full(11, 1.0 + side * 3 * BAND)
    volts[-1] = 1.0 + side * 1.001 * BAND
    with pytest.raises(SettleError, match="not settled"):
        settle_time(times, volts, 0.0, 1.0, BAND)


# 1.25 V and 0.75 V are exact in binary, so these samples sit on the band edge.
@pytest.mark.parametrize("last", [1.25, 0.75])
def test_on_band_edge_is_inside(last):
    times = np.arange(4) * NS
    volts = [1.0 + 4 * (last - 1.0), last, last, last]
    assert settle_time(times, volts, 0.0, 1.0, 0.25) == pytest.approx(1.0 * NS, abs=1e-18)


# RINGING

# Band 0.25 V about 1 V; samples 1 ns apart, the edge at 0 ns, deviations in bands
# 4, 2, 0.5, 0.5, 1.5, 0.8, 0.2, 0.1. The waveform enters the band at 1 + 2/3 ns,
# leaves it again and last crosses 1.25 V between 1.375 V at 4 ns and 1.2 V at
# 5 ns: 4 + 0.125 / 0.175 = 4 + 5/7 ns.
def test_ringing_above_counts_last_leaving():
    times = np.arange(8) * NS
    volts = 1.0 + 0.25 * np.array([4, 2, 0.5, 0.5, 1.5, 0.8, 0.2, 0.1])
    settle = settle_time(times, volts, 0.0, 1.0, 0.25)
    assert settle == pytest.approx((4 + 5 / 7) * NS, abs=1e-18)


# Deviations 4, 0.5, -1.6, -0.5, 0: last outside is 0.6 V at 2 ns, below the band,
# and the line to 0.875 V at 3 ns crosses 0.75 V at 2 + 0.15 / 0.275 = 2 + 6/11 ns.
def test_ringing_below_crosses_lower_edge():
    times = np.arange(5) * NS
    volts = 1.0 + 0.25 * np.array([4, 0.5, -1.6, -0.5, 0])
    settle = settle_time(times, volts, 0.0, 1.0, 0.25)
    assert settle == pytest.approx((2 + 6 / 11) * NS, abs=1e-18)


def test_damped_ring():
    amplitude, tau, period = 0.2, 30 * NS, 20 * NS
    times = np.arange(300001) * PS

    def ring(t):
        return amplitude * np.exp(-t / tau) * np.cos(2 * math.pi * t / period)

    volts = 1.0 + ring(times)

    # true crossing by bisection inside the last interval that leaves the band
    outside = np.flatnonzero(np.abs(ring(times)) > BAND)
    low, high = times[outside[-1]], times[outside[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(ring(middle)) > BAND:
            low = middle
        else:
            high = middle
    first_entry = times[np.flatnonzero(np.abs(ring(times)) <= BAND)[0]]

    settle = settle_time(times, volts, 0.0, 1.0, BAND)
    assert settle == pytest.approx(low, abs=PS)
    assert first_entry < settle / 10


# CHAINS

@pytest.mark.parametrize("levels, taus, slowest", [
    ([0.2, 1.0, 0.6, 1.5], [10 * NS, 40 * NS, 20 * NS], 1),
    ([0.2, 1.0, 0.6, 1.5], [40 * NS, 10 * NS, 20 * NS], 0),
    ([1.5, 0.6, 1.0, 0.2], [20 * NS, 10 * NS, 40 * NS], 2),
], ids=["second_slowest", "first_slowest", "last_slowest"])
def test_chain_judges_each_window(levels, taus, slowest):
    edges = [10 * NS, 410 * NS, 810 * NS]
    times, volts, exact = chain(levels, taus, edges, 1210 * NS)
    settles = settle_chain(times, volts, edges, levels[1:], BAND)
    assert settles == pytest.approx(exact, abs=10 * PS)
    assert settles.index(max(settles)) == slowest

    # the later transitions leave the first final value's band
    with pytest.raises(SettleError, match="not settled"):
        settle_time(times, volts, edges[0], levels[1], BAND)


@pytest.mark.parametrize("levels", [
    [1.6, 0.3, 0.9],
    [1.0, 1.6, 0.3],
    [0.2, 1.5, 0.8],
    [0.9, 0.3, 1.6],
], ids=["fall_big_rise_small", "rise_small_fall_big", "rise_big_fall_small",
        "fall_small_rise_big"])
def test_chain_rising_and_falling(levels):
    edges = [10 * NS, 410 * NS]
    times, volts, exact = chain(levels, [20 * NS, 20 * NS], edges, 810 * NS)
    settles = settle_chain(times, volts, edges, levels[1:], BAND)
    assert settles == pytest.approx(exact, abs=10 * PS)
    big = 0 if abs(levels[1] - levels[0]) > abs(levels[2] - levels[1]) else 1
    assert settles[big] > settles[1 - big]


def test_chain_window_not_settled_before_next_edge():
    edges = [10 * NS, 410 * NS, 810 * NS]
    levels = [0.2, 1.0, 0.6, 1.5]
    times, volts, _ = chain(levels, [10 * NS, 400 * NS, 20 * NS], edges, 1210 * NS)
    with pytest.raises(SettleError, match="transition 1"):
        settle_chain(times, volts, edges, levels[1:], BAND)


def test_chain_last_window_not_settled():
    edges = [10 * NS, 410 * NS, 810 * NS]
    levels = [0.2, 1.0, 0.6, 1.5]
    times, volts, _ = chain(levels, [10 * NS, 20 * NS, 200 * NS], edges, 1210 * NS)
    with pytest.raises(SettleError, match="transition 2"):
        settle_chain(times, volts, edges, levels[1:], BAND)


def test_chain_edges_found_on_data_input():
    edges = [10.05 * NS, 410.05 * NS, 810.05 * NS]
    levels = [0.2, 1.0, 0.6, 1.5]
    times, volts, exact = chain(levels, [10 * NS, 40 * NS, 20 * NS], edges, 1210 * NS)
    corners = [0, 10, 10.1, 410, 410.1, 810, 810.1, 1210]
    data = np.interp(times, np.array(corners) * NS, [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    found = edge_times(times, data, 0.9)
    assert found == pytest.approx(edges, abs=1e-18)
    settles = settle_chain(times, volts, found, levels[1:], BAND)
    assert settles == pytest.approx(exact, abs=10 * PS)


# RC POLE IN NGSPICE

# 10 kohm into 1 pF is a 10 ns pole. Each source step dV rises over Tr = 0.1 ns
# from t0; once the ramp is over, the output lies off its final value by
# c * exp(-(t - t0) / RC), with c = -dV * (RC / Tr) * (exp(Tr / RC) - 1) plus what
# was left of the last transition at t0. The data input crosses 0.9 V at
# t0 + Tr / 2, so the settle time is RC * ln(|c| / band) - Tr / 2.
def rc_exact(levels, starts, pole, ramp):
    exact, left = [], 0.0
    for index, step in enumerate(np.diff(levels)):
        if index:
            left *= math.exp(-(starts[index] - starts[index - 1]) / pole)
        left -= step * (pole / ramp) * math.expm1(ramp / pole)
        exact.append(pole * math.log(abs(left) / BAND) - ramp / 2)
    return exact


def test_rc_in_ngspice(tmp_path):
    run_case("settle_rc.sp", tmp_path)

    vectors = read(tmp_path / "settle_rc.raw", ["time", "v(d)", "v(out)"])
    times, data, out = vectors["time"], vectors["v(d)"], vectors["v(out)"]

    edges = edge_times(times, data, 0.9)
    assert edges == pytest.approx([10.05 * NS, 110.05 * NS, 210.05 * NS], abs=PS)
    assert edge_times(times, data, 0.9, rising=False) == pytest.approx([110.05 * NS], abs=PS)

    levels = [0.2, 1.0, 0.6, 1.5]
    settles = settle_chain(times, out, edges, levels[1:], BAND)
    exact = rc_exact(levels, [10 * NS, 110 * NS, 210 * NS], 10 * NS, 0.1 * NS)
    assert settles == pytest.approx(exact, abs=PS)


# EDGES ON A DATA INPUT

def data_input(times):
    corners = np.array([0, 10, 10.3, 30, 30.3, 60, 60.3, 100]) * NS
    return np.interp(times, corners, [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])


@pytest.mark.parametrize("rising, expected", [
    (None, [10.15, 30.15, 60.15]),
    (True, [10.15, 60.15]),
    (False, [30.15]),
], ids=["both", "rising", "falling"])
def test_edge_times(rising, expected):
    times = np.linspace(0, 100 * NS, 1001)
    found = edge_times(times, data_input(times), 0.9, rising=rising)
    assert found == pytest.approx(np.array(expected) * NS, abs=1e-18)


def test_edge_times_uneven_samples():
    times = np.cumsum(np.tile([0.07, 0.13], 500)) * NS
    found = edge_times(times, data_input(times), 0.9)
    assert found == pytest.approx(np.array([10.15, 30.15, 60.15]) * NS, abs=1e-18)


def test_edge_times_sample_on_threshold():
    assert edge_times([0.0, 1.0, 2.0], [0.0, 0.9, 1.8], 0.9) == [1.0]


# A sample on the threshold is high, so a touch reads as a pulse of no width.
def test_edge_times_touch():
    assert edge_times([0.0, 1.0, 2.0], [0.0, 0.9, 0.0], 0.9) == [1.0, 1.0]


@pytest.mark.parametrize("threshold, rising", [
    (2.0, None),
    (-0.1, None),
    (0.9, False),
], ids=["above_all", "below_all", "no_falling"])
def test_edge_times_none_found(threshold, rising):
    times = np.linspace(0, 20 * NS, 201)
    with pytest.raises(SettleError, match="no"):
        edge_times(times, data_input(times), threshold, rising=rising)


@pytest.mark.parametrize("change", [
    lambda t, v, h, r: (None, v, h, r),
    lambda t, v, h, r: (t, None, h, r),
    lambda t, v, h, r: (t, v[:-1], h, r),
    lambda t, v, h, r: (t[::-1], v, h, r),
    lambda t, v, h, r: (t, np.where(t > 50 * NS, np.nan, v), h, r),
    lambda t, v, h, r: (t, v, math.nan, r),
    lambda t, v, h, r: (t, v, "0.9", r),
    lambda t, v, h, r: (t, v, h, "up"),
    lambda t, v, h, r: (t, v, h, 1),
], ids=["no_times", "no_volts", "unequal", "reversed", "nan", "nan_threshold",
        "text_threshold", "text_rising", "integer_rising"])
def test_edge_times_rejects(change):
    times = np.linspace(0, 100 * NS, 1001)
    arguments = change(times, data_input(times), 0.9, None)
    with pytest.raises(SettleError):
        edge_times(*arguments)


# REJECTED INPUTS

def record():
    times = np.arange(11) * NS
    volts = 1.0 + BAND * np.array([8, 8, 6, 4, 2, 0.5, 0.2, 0.1, 0, 0, 0])
    return times, volts


def swap(values, i, j):
    values = np.array(values)
    values[[i, j]] = values[[j, i]]
    return values


def put(values, index, value):
    values = list(values)
    values[index] = value
    return values


GARBLED = {
    "no_times": lambda t, v: dict(times=None),
    "no_volts": lambda t, v: dict(volts=None),
    "empty_times": lambda t, v: dict(times=[], volts=[]),
    "empty_volts": lambda t, v: dict(volts=[]),
    "short_volts": lambda t, v: dict(volts=v[:-1]),
    "long_volts": lambda t, v: dict(volts=np.append(v, 1.0)),
    "one_sample": lambda t, v: dict(times=t[:1], volts=v[:1], edge=0.0),
    "repeated_time": lambda t, v: dict(times=put(t, 5, t[4])),
    "times_out_of_order": lambda t, v: dict(times=swap(t, 5, 6)),
    "times_falling": lambda t, v: dict(times=t[::-1]),
    "nan_volt": lambda t, v: dict(volts=put(v, 3, math.nan)),
    "nan_time": lambda t, v: dict(times=put(t, 3, math.nan)),
    "inf_volt": lambda t, v: dict(volts=put(v, 3, math.inf)),
    "text_volt": lambda t, v: dict(volts=put(v, 3, "1.01")),
    "none_volt": lambda t, v: dict(volts=put(v, 3, None)),
    "text_volts": lambda t, v: dict(volts="1.0 " * 11),
    "ragged_volts": lambda t, v: dict(volts=put(v, 3, [1.0, 1.0])),
    "two_rows": lambda t, v: dict(times=np.stack([t, t]), volts=np.stack([v, v])),
    "edge_before": lambda t, v: dict(edge=-1 * PS),
    "edge_after": lambda t, v: dict(edge=t[-1] + PS),
    "edge_at_end": lambda t, v: dict(edge=t[-1]),
    "edge_nan": lambda t, v: dict(edge=math.nan),
    "edge_none": lambda t, v: dict(edge=None),
    "edge_text": lambda t, v: dict(edge="1n"),
    "final_nan": lambda t, v: dict(final=math.nan),
    "final_none": lambda t, v: dict(final=None),
    "band_zero": lambda t, v: dict(band=0.0),
    "band_negative": lambda t, v: dict(band=-BAND),
    "band_nan": lambda t, v: dict(band=math.nan),
    "band_inf": lambda t, v: dict(band=math.inf),
    "band_none": lambda t, v: dict(band=None),
    "not_settled": lambda t, v: dict(volts=put(v, 10, 1.0 + 1.5 * BAND)),
}


def test_garbled_base_is_valid():
    times, volts = record()
    assert settle_time(times, volts, 0.0, 1.0, BAND) > 0


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_rejects(change):
    times, volts = record()
    arguments = dict(times=times, volts=volts, edge=0.0, final=1.0, band=BAND)
    arguments.update(change(times, volts))
    with pytest.raises(SettleError):
        settle_time(**arguments)


EDGES = [10 * NS, 410 * NS, 810 * NS]
LEVELS = [0.2, 1.0, 0.6, 1.5]


def chain_arguments():
    times, volts, _ = chain(LEVELS, [10 * NS, 40 * NS, 20 * NS], EDGES, 1210 * NS)
    return dict(times=times, volts=volts, edges=list(EDGES), finals=LEVELS[1:], band=BAND)


CHAIN_GARBLED = {
    "no_edges": dict(edges=None),
    "no_finals": dict(finals=None),
    "empty": dict(edges=[], finals=[]),
    "fewer_finals": dict(finals=LEVELS[1:-1]),
    "more_finals": dict(finals=LEVELS[1:] + [1.0]),
    "equal_edges": dict(edges=[EDGES[0], EDGES[1], EDGES[1]]),
    "edges_out_of_order": dict(edges=[EDGES[0], EDGES[2], EDGES[1]]),
    "edge_before_record": dict(edges=[-PS] + EDGES[1:]),
    "edge_at_end": dict(edges=EDGES[:2] + [1210 * NS]),
    "edge_after_end": dict(edges=EDGES[:2] + [1211 * NS]),
    "nan_edge": dict(edges=[EDGES[0], math.nan, EDGES[2]]),
    "nan_final": dict(finals=[1.0, math.nan, 1.5]),
    "text_final": dict(finals=[1.0, "0.6", 1.5]),
    "band_zero": dict(band=0.0),
    "volts_short": dict(volts=np.zeros(5)),
}


def test_chain_base_is_valid():
    assert len(settle_chain(**chain_arguments())) == 3


@pytest.mark.parametrize("change", CHAIN_GARBLED.values(), ids=CHAIN_GARBLED.keys())
def test_chain_rejects(change):
    arguments = chain_arguments()
    arguments.update(change)
    with pytest.raises(SettleError):
        settle_chain(**arguments)


# One sample is 10 ps: a window of 5 ps that opens on a sample holds that one.
def test_chain_rejects_middle_window_of_one_sample():
    arguments = chain_arguments()
    opening = arguments["times"][41000]
    arguments["edges"] = [EDGES[0], opening, opening + 5 * PS]
    with pytest.raises(SettleError, match="transition 1 .* holds 1 sample;"):
        settle_chain(**arguments)


def test_chain_rejects_last_window_of_one_sample():
    times, volts, _ = chain(LEVELS[:3], [10 * NS, 40 * NS], EDGES[:2], 810 * NS)
    edges = EDGES[:2] + [times[-1] - 5 * PS]
    with pytest.raises(SettleError, match="transition 2 .* holds 1 sample;"):
        settle_chain(times, volts, edges, [1.0, 0.6, 0.6], BAND)
