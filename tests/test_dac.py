import math

import numpy as np
import pytest

from measure.dac import CODES, DacError, bound, code_taps, dac_linearity, full_positions

START = 0.2
LSB = 1.4 / 256


def tap_volts(errors=None):
    errors = errors or {}
    return [START + LSB * (j + errors.get(j, 0)) for j in range(CODES + 1)]


def readings(errors=None, shifts=()):
    """REF0 and REF1 at every code from taps with errors {tap: LSB}, then
    each (output, code, LSB) of shifts added to that one reading."""
    taps = tap_volts(errors)
    ref0, ref1 = [], []
    for k in range(CODES):
        if k % 2 == 0:
            ref0.append(taps[k])
            ref1.append(taps[k + 1])
        else:
            ref1.append(taps[k])
            ref0.append(taps[k + 1])
    for output, code, error in shifts:
        {"REF0": ref0, "REF1": ref1}[output][code] += error * LSB
    return ref0, ref1


def lower_upper(ref0, ref1):
    lower, upper = [], []
    for k in range(CODES):
        even, odd = code_taps(k)
        pair = sorted([(even, ref0[k]), (odd, ref1[k])])
        lower.append(pair[0][1])
        upper.append(pair[1][1])
    return lower, upper


def within_code_dnl(ref0, ref1):
    lower, upper = lower_upper(ref0, ref1)
    return max(abs((u - l) / LSB - 1) for l, u in zip(lower, upper))


# CODE TO TAPS

@pytest.mark.parametrize("code, taps", [
    (0, (0, 1)),
    (1, (2, 1)),
    (2, (2, 3)),
    (127, (128, 127)),
    (128, (128, 129)),
    (254, (254, 255)),
    (255, (256, 255)),
])
def test_code_taps(code, taps):
    assert code_taps(code) == taps


def test_code_taps_every_code():
    for k in range(CODES):
        even, odd = code_taps(k)
        assert even % 2 == 0 and odd % 2 == 1
        assert sorted([even, odd]) == [k, k + 1]


def test_code_taps_numpy_integer():
    assert code_taps(np.int64(3)) == (4, 3)


@pytest.mark.parametrize("code", [-1, 256, 1.0, "3", True, None],
                         ids=["below", "above", "float", "text", "bool", "none"])
def test_code_taps_rejects(code):
    with pytest.raises(DacError):
        code_taps(code)


# PERFECT STRING

def test_perfect_string():
    figures = dac_linearity(*readings())
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["lsb_v"] == pytest.approx(LSB, abs=1e-12)


def test_numpy_arrays():
    ref0, ref1 = readings(shifts=[("REF0", 30, 0.2)])
    figures = dac_linearity(np.array(ref0), np.array(ref1))
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=1e-9)


# T0 read 0.5 LSB high and T256 0.5 LSB low shrink the line to 255/256 LSB a
# step, so tap j of the perfect string sits (j - 128) / 255 off it: worst at T1
# and T255, 127/255 LSB.
def test_line_runs_through_the_read_ends():
    ref0, ref1 = readings(shifts=[("REF0", 0, 0.5), ("REF0", 255, -0.5)])
    figures = dac_linearity(ref0, ref1)
    assert figures["lsb_v"] == pytest.approx(LSB * 255 / 256, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(127 / 255, abs=1e-9)


# ONE CODE SHIFTED

def test_common_shift_shows_between_codes():
    ref0, ref1 = readings(shifts=[("REF0", 127, 0.4), ("REF1", 127, 0.4)])
    figures = dac_linearity(ref0, ref1)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["monotonic"] == 1
    assert within_code_dnl(ref0, ref1) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [
    ("REF0", 127, 0.4),
    ("REF1", 127, 0.4),
    ("REF0", 128, -0.4),
    ("REF1", 128, -0.4),
])
def test_one_output_shifted(shift):
    ref0, ref1 = readings(shifts=[shift])
    figures = dac_linearity(ref0, ref1)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["monotonic"] == 1
    assert within_code_dnl(ref0, ref1) == pytest.approx(0.4, abs=1e-9)


# HAND-WORKED CASE

# A perfect string but REF1 at code 10 reads 0.3 LSB high. Code 10 is even, so
# REF1 carries T11 = 0.2 + 11 * 5.46875 mV = 0.26015625 V, read as 0.261796875 V.
# T11 is also REF1 at code 11, the lower output there, and reads right.
# INL: that one reading is 0.3 LSB off; averaging T11's two readings would give 0.15.
# DNL: the upper steps from code 9 to 10 and 10 to 11 are 1.3 and 0.7 LSB, and
# the step within code 10 is 1.3 LSB: worst 0.3 LSB. Every step rises.

def test_hand_worked():
    ref0, ref1 = readings()
    assert ref1[10] == pytest.approx(0.26015625, abs=1e-12)
    assert ref1[11] == pytest.approx(0.26015625, abs=1e-12)
    ref1[10] = 0.261796875
    figures = dac_linearity(ref0, ref1)
    assert figures["lsb_v"] == pytest.approx(0.00546875, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["monotonic"] == 1


# LIMITS

@pytest.mark.parametrize("worst", [0.26, 0.24])
def test_dnl_either_side_of_limit(worst):
    figures = dac_linearity(*readings(errors={101: worst}))
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("worst", [0.51, 0.49])
def test_inl_either_side_of_limit(worst):
    rise = worst / 3
    errors = {61: rise, 62: 2 * rise, 63: worst, 64: 2 * rise, 65: rise}
    figures = dac_linearity(*readings(errors=errors))
    assert figures["inl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(rise, abs=1e-9)


# WORST OF UNEQUAL ERRORS

@pytest.mark.parametrize("shifts", [
    [("REF0", 40, 0.3), ("REF0", 200, -0.4)],
    [("REF0", 40, -0.4), ("REF0", 200, 0.3)],
    [("REF1", 41, 0.3), ("REF1", 201, -0.4)],
    [("REF1", 41, -0.4), ("REF1", 201, 0.3)],
    [("REF0", 40, 0.4), ("REF1", 201, -0.3)],
    [("REF0", 40, -0.3), ("REF1", 201, 0.4)],
])
def test_takes_larger_magnitude(shifts):
    figures = dac_linearity(*readings(shifts=shifts))
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)


# A shift common to both outputs shows between codes only; opposite shifts on
# the two outputs of one code show twice as large within the code.
@pytest.mark.parametrize("common, opposite, at_common, at_opposite", [
    (0.3, 0.1, 60, 180),
    (0.3, 0.1, 180, 60),
    (0.2, 0.15, 60, 180),
    (0.2, 0.15, 180, 60),
])
def test_dnl_worst_of_step_sets(common, opposite, at_common, at_opposite):
    shifts = [
        ("REF0", at_common, common),
        ("REF1", at_common, common),
        ("REF0", at_opposite, opposite),
        ("REF1", at_opposite, -opposite),
    ]
    figures = dac_linearity(*readings(shifts=shifts))
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(common, abs=1e-9)


# MONOTONIC

@pytest.mark.parametrize("shifts, falling", [
    ([("REF1", 100, 0.6), ("REF0", 101, -0.5)], "upper"),
    ([("REF0", 100, 0.6), ("REF1", 101, -0.5)], "lower"),
    ([("REF0", 100, 0.5), ("REF1", 100, -0.6)], "within"),
], ids=["upper_between_codes", "lower_between_codes", "within_code"])
def test_one_falling_step(shifts, falling):
    ref0, ref1 = readings(shifts=shifts)
    lower, upper = lower_upper(ref0, ref1)
    steps = {
        "lower": [lower[k + 1] - lower[k] for k in range(CODES - 1)],
        "upper": [upper[k + 1] - upper[k] for k in range(CODES - 1)],
        "within": [u - l for l, u in zip(lower, upper)],
    }
    for name, values in steps.items():
        falls = [step for step in values if step <= 0]
        assert len(falls) == (1 if name == falling else 0), name

    figures = dac_linearity(ref0, ref1)
    assert figures["monotonic"] == 0
    assert figures["dnl_lsb"] == pytest.approx(1.1, abs=1e-9)


def test_flat_step_is_not_monotonic():
    ref0, ref1 = readings(shifts=[("REF1", 100, 0.5)])
    ref0[101] = ref1[100]
    assert dac_linearity(ref0, ref1)["monotonic"] == 0


# REJECTED INPUTS

def garbled(output, change):
    ref0, ref1 = readings()
    pair = {"REF0": ref0, "REF1": ref1}
    pair[output] = change(pair[output])
    return pair["REF0"], pair["REF1"]


def put(code, value):
    def change(volts):
        volts[code] = value
        return volts
    return change


@pytest.mark.parametrize("output", ["REF0", "REF1"])
@pytest.mark.parametrize("change", [
    lambda volts: None,
    lambda volts: volts[:255],
    lambda volts: volts + [1.6],
    lambda volts: [],
    lambda volts: 0.9,
    lambda volts: "0.9 " * 256,
    put(77, math.nan),
    put(77, math.inf),
    put(77, -math.inf),
    put(77, "0.62"),
    put(77, None),
], ids=["none", "255", "257", "empty", "scalar", "text", "nan", "inf", "minus_inf",
        "text_reading", "none_reading"])
def test_rejects(output, change):
    with pytest.raises(DacError):
        dac_linearity(*garbled(output, change))


def test_rejects_equal_ends():
    ref0, ref1 = readings()
    ref0[255] = ref0[0]
    with pytest.raises(DacError):
        dac_linearity(ref0, ref1)


def test_rejects_falling_string():
    ref0, ref1 = readings()
    flipped = [START + 1.4 - (value - START) for value in ref0]
    with pytest.raises(DacError):
        dac_linearity(flipped, [START + 1.4 - (value - START) for value in ref1])


# BOUND OF THE FULL FORM

@pytest.mark.parametrize("errors, shifts", [
    ({}, ()),
    ({101: 0.26}, ()),
    ({61: 0.17, 62: 0.34, 63: 0.51}, [("REF1", 10, 0.3)]),
    ({}, [("REF0", 40, -0.4), ("REF1", 201, 0.3)]),
    ({130: -0.2}, [("REF0", 0, 0.5), ("REF0", 255, -0.5)]),
    ({}, [("REF1", 100, 0.6), ("REF0", 101, -0.5)]),
], ids=["perfect", "one_tap", "tap_and_shift", "two_shifts", "read_ends", "falling"])
def test_bound_of_every_code_is_dac_linearity(errors, shifts):
    ref0, ref1 = readings(errors, shifts)
    figures = bound(*full_positions(ref0, ref1))
    expected = dac_linearity(ref0, ref1)
    assert figures.inl_lsb == pytest.approx(expected["inl_lsb"], abs=1e-12)
    assert figures.dnl_lsb == pytest.approx(expected["dnl_lsb"], abs=1e-12)
    assert figures.monotonic == expected["monotonic"]
    assert (figures.error_low, figures.error_high) == (0, 0)


def test_full_positions_by_tap():
    lower, upper = full_positions(*readings())
    assert [position.tap for position in lower] == list(range(CODES))
    assert [position.tap for position in upper] == list(range(1, CODES + 1))
    assert [position.output for position in lower[:3]] == ["REF0", "REF1", "REF0"]
    assert all(position.swept and position.low == position.high for position in lower + upper)


@pytest.mark.parametrize("change", [put(77, math.nan), lambda volts: volts[:255]], ids=["nan", "255"])
def test_full_positions_reject(change):
    with pytest.raises(DacError):
        full_positions(*garbled("REF1", change))


@pytest.mark.parametrize("shifts, code, output, step", [
    ([("REF0", 40, 0.3), ("REF1", 201, -0.4)], 201, "REF1", (200, 201)),
    ([("REF0", 40, -0.4), ("REF1", 201, 0.3)], 40, "REF0", (39, 40)),
])
def test_bound_names_the_worst_either_order(shifts, code, output, step):
    figures = bound(*full_positions(*readings(shifts=shifts)))
    assert (figures.inl_at.code, figures.inl_at.output) == (code, output)
    assert tuple(position.code for position in figures.dnl_at) == step


# Readings in steps of 2^-8 V from 0 V, so steps and ranges of binary fractions of an LSB are exact
EXACT = 2.0 ** -8
EXACT_TAPS = [EXACT * j for j in range(CODES + 1)]


def exact_positions(unswept, error_low, error_high):
    """Full-form positions of a perfect string, with the lower output of each code of unswept
    bounded from its tap by the decoder error's range in LSB."""
    ref0 = [EXACT_TAPS[k + (k & 1)] for k in range(CODES)]
    ref1 = [EXACT_TAPS[k | 1] for k in range(CODES)]
    lower, upper = full_positions(ref0, ref1)
    for code in unswept:
        lower[code] = lower[code]._replace(low=lower[code].low + error_low * EXACT,
                                           high=lower[code].high + error_high * EXACT, swept=False)
    return lower, upper, error_low * EXACT, error_high * EXACT


SNAPSHOTS = {"ranges": None,
             "snapshots": {code: EXACT_TAPS for code in range(CODES) if code not in (100, 101)}}


@pytest.mark.parametrize("snapshots", SNAPSHOTS.values(), ids=SNAPSHOTS.keys())
@pytest.mark.parametrize("unswept, error_low, error_high, dnl", [
    ([100], -0.125, 0.125, 0.125),
    ([100, 101], -0.125, 0.125, 0.25),
    ([100, 101], 0, 0.25, 0.25),
], ids=["one_unswept", "two_unswept", "one_sided"])
def test_range_widens_a_step_once_for_each_unswept_end(snapshots, unswept, error_low, error_high, dnl):
    figures = bound(*exact_positions(unswept, error_low, error_high), snapshots)
    assert figures.dnl_lsb == dnl
    assert figures.inl_lsb == max(abs(error_low), abs(error_high))
    assert (figures.error_low, figures.error_high) == (error_low, error_high)


@pytest.mark.parametrize("snapshots", SNAPSHOTS.values(), ids=SNAPSHOTS.keys())
@pytest.mark.parametrize("error_high, rising", [(0.5, 0), (0.5 - 2.0 ** -10, 1)])
def test_step_whose_low_end_touches_zero(snapshots, error_high, rising):
    figures = bound(*exact_positions([100, 101], -0.5, error_high), snapshots)
    assert figures.monotonic == rising
    assert figures.dnl_lsb == 0.5 + error_high


def wide_positions(unswept, widths):
    """Full-form positions of a perfect string with both readings of each code of unswept
    bounded from its tap by widths {tap: LSB} either side."""
    lower, upper, _, _ = exact_positions([], 0, 0)
    for positions in (lower, upper):
        for index, position in enumerate(positions):
            if position.code in unswept:
                width = widths.get(position.tap, 0) * EXACT
                positions[index] = position._replace(low=position.low - width, high=position.high + width,
                                                     swept=False)
    return lower, upper


RAISED_TAPS = [volts + 0.25 * EXACT * (j == 101) for j, volts in enumerate(EXACT_TAPS)]


# Codes 98..103 of row 12 unswept, so that no step into T100 or T101 has a swept end; codes
# 99..101 read those two taps a quarter LSB wide either side
@pytest.mark.parametrize("error, snapshots, dnl", [
    (0, None, 0.5),
    (0, {96: EXACT_TAPS}, 0),
    (0.125, {96: EXACT_TAPS}, 0.25),
    (0, {96: RAISED_TAPS}, 0.25),
    (0, {96: EXACT_TAPS, 97: RAISED_TAPS}, 0.25),
    (0, {104: EXACT_TAPS}, 0.5),
], ids=["ranges", "snapshot", "decoder_error", "raised_snapshot", "two_snapshots", "other_row"])
def test_step_within_a_row_takes_its_snapshots(error, snapshots, dnl):
    lower, upper = wide_positions(range(98, 104), {100: 0.25, 101: 0.25})
    figures = bound(lower, upper, -error * EXACT, error * EXACT, snapshots)
    assert figures.dnl_lsb == dnl
    assert figures.inl_lsb == 0.25


def test_step_across_rows_takes_the_ranges():
    lower, upper = wide_positions(range(101, 107), {103: 0.25, 104: 0.25})
    figures = bound(lower, upper, snapshots={96: EXACT_TAPS, 108: EXACT_TAPS})
    assert figures.dnl_lsb == 0.5
    assert tuple(position.code for position in figures.dnl_at) == (103, 104)


@pytest.mark.parametrize("code, list_name", [(0, "lower"), (255, "upper")])
def test_bound_needs_both_ends_swept(code, list_name):
    lower, upper, _, _ = exact_positions([], 0, 0)
    positions = {"lower": lower, "upper": upper}[list_name]
    index = 0 if code == 0 else -1
    positions[index] = positions[index]._replace(swept=False)
    with pytest.raises(DacError, match="codes 0 and 255 must be swept"):
        bound(lower, upper)


def test_bound_rejects_equal_ends():
    ref0, ref1 = readings()
    ref0[255] = ref0[0]
    with pytest.raises(DacError):
        bound(*full_positions(ref0, ref1))
