import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import ladder
from measure.dac import CODES, bound, dac_linearity, full_positions, reading_tap
from measure.dac8_dc import DcError
from measure.dac8_dc_short import TAPS, main, model_bound, positions, read_codes, sweep, tap_names
from measure.rawfile import RawError
from raw_cases import write_raw
from tests.test_ladder import UNIT, dac_netlist
from tests.test_dac8_dc import figures_of

ROOT = Path(__file__).resolve().parent.parent
SHORT = sorted({8 * row for row in range(32)} | {63, 64, 127, 128, 191, 192, 255})

# Binary fractions, so that a step of exactly nothing reads as nothing
START = 0.25
LSB = 2.0 ** -8


def tap_nets(code, errors=None, drift=None):
    """T0..T256 at a code: errors {tap: LSB} at every code, drift {tap: LSB} grown row by row
    from row 0 to row 31, so that swept code 8r reads the tap nets of every code of its row."""
    errors, drift = errors or {}, drift or {}
    row = code // 8
    return [START + LSB * (j + errors.get(j, 0) + drift.get(j, 0) * row / 31) for j in range(TAPS)]


def full_form(errors=None, drift=None, decoder=None, taps=None):
    """REF0, REF1 and the tap nets at all 256 codes, the tap nets given or made by tap_nets;
    decoder {(output, code): LSB} moves a reading off its tap net."""
    decoder = decoder or {}
    if taps is None:
        taps = np.array([tap_nets(code, errors, drift) for code in range(CODES)])
    ref0, ref1 = ([taps[code, reading_tap(code, output)] + LSB * decoder.get((name, code), 0)
                   for code in range(CODES)] for output, name in enumerate(("REF0", "REF1")))
    return ref0, ref1, taps


def short_form(ref0, ref1, taps, codes=SHORT):
    return positions(codes, [ref0[c] for c in codes], [ref1[c] for c in codes], taps[codes])


def model_of(errors=None):
    nets = tap_nets(0, errors)
    return ([nets[reading_tap(c, 0)] for c in range(CODES)],
            [nets[reading_tap(c, 1)] for c in range(CODES)])


# EVERY CODE SWEPT

def test_every_code_swept_is_the_full_form():
    ref0, ref1, taps = full_form(errors={101: 0.26, 40: -0.1},
                                 decoder={("REF1", 10): 0.3, ("REF0", 200): -0.4})
    lower, upper, error_low, error_high, snapshots = positions(range(CODES), ref0, ref1, taps)
    figures = bound(lower, upper, error_low, error_high, snapshots)
    expected = dac_linearity(ref0, ref1)
    assert figures.inl_lsb == pytest.approx(expected["inl_lsb"], abs=1e-12)
    assert figures.dnl_lsb == pytest.approx(expected["dnl_lsb"], abs=1e-12)
    assert figures.monotonic == expected["monotonic"]
    assert (figures.error_low, figures.error_high) == pytest.approx((-0.4, 0.3), abs=1e-12)
    assert all(position.swept for position in lower + upper)
    assert sorted(snapshots) == list(range(CODES))


# SHORT FORM BOUNDS THE FULL FORM
# Each unswept decoder error lies inside the swept ones' range, and each unswept tap net
# inside the range of its row's swept codes, as the short form takes them to.

BOUND_CASES = {
    "worst_unswept": dict(errors={77: 0.1}, decoder={("REF0", 8): -0.1, ("REF1", 64): 0.2,
                                                     ("REF1", 77): 0.15, ("REF0", 130): -0.05}),
    "either_sign": dict(decoder={("REF0", 40): 0.3, ("REF1", 41): -0.2, ("REF0", 100): 0.1,
                                 ("REF1", 200): -0.25, ("REF0", 128): 0.12, ("REF1", 192): -0.3}),
    "drifting_taps": dict(errors={33: -0.2, 150: 0.15}, drift={33: 0.3, 150: -0.2, 151: 0.1},
                          decoder={("REF0", 16): 0.1, ("REF1", 248): -0.1, ("REF1", 99): 0.05}),
    "falling_step": dict(decoder={("REF1", 100): 0.6, ("REF0", 101): -0.5,
                                  ("REF0", 64): 0.6, ("REF1", 64): -0.5}),
}


@pytest.mark.parametrize("case", BOUND_CASES.values(), ids=BOUND_CASES.keys())
def test_short_form_reads_no_better(case):
    ref0, ref1, taps = full_form(**case)
    full = bound(*full_positions(ref0, ref1))
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    short = bound(lower, upper, error_low, error_high, snapshots)
    assert short.inl_lsb >= full.inl_lsb - 1e-9
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9
    assert short.monotonic <= full.monotonic

    model = model_of(case.get("errors"))
    full_model = ladder.worst_error(ref0, ref1, model, lsb=LSB).error_lsb
    assert model_bound(lower, upper, model, lsb=LSB)[0] >= full_model - 1e-9


def test_worst_full_reading_unswept():
    ref0, ref1, taps = full_form(**BOUND_CASES["worst_unswept"])
    full = bound(*full_positions(ref0, ref1))
    assert (full.inl_at.code, full.inl_at.output) == (77, "REF1") and 77 not in SHORT
    assert full.inl_lsb == pytest.approx(0.25, abs=1e-9)
    short = bound(*short_form(ref0, ref1, taps))
    assert short.inl_lsb == pytest.approx(0.3, abs=1e-9)


def test_falling_full_form_falls_short():
    ref0, ref1, taps = full_form(**BOUND_CASES["falling_step"])
    assert bound(*full_positions(ref0, ref1)).monotonic == 0
    assert bound(*short_form(ref0, ref1, taps)).monotonic == 0


# A bump raises T59, T60 and T61 by half, all and half its height. Only codes of row 7 read
# those taps, and the row's swept codes 56 and 63 read the bump before and after it moves.
BUMP = np.array([{59: 0.5, 60: 1.0, 61: 0.5}.get(j, 0.0) for j in range(TAPS)])


def string_with_bump(height, growth):
    taps = np.array([tap_nets(code) + LSB * height * BUMP * growth(code) for code in range(CODES)])
    return full_form(taps=taps)


def in_row_ranges(taps, codes=SHORT):
    for code in range(CODES):
        row = [taps[swept] for swept in codes if swept // 8 == code // 8]
        if not np.all((np.min(row, axis=0) <= taps[code]) & (taps[code] <= np.max(row, axis=0))):
            return False
    return True


# The bump grows evenly from nothing at code 56 to 0.4 LSB at code 63: each swept code's own
# taps keep the steps between unswept codes of row 7 within 0.2 LSB of one LSB, where the taps'
# ranges alone read 0.4.
def test_snapshots_follow_a_drift_of_the_string():
    ref0, ref1, taps = string_with_bump(0.4, lambda code: min(max((code - 56) / 7, 0), 1))
    assert in_row_ranges(taps)
    full = bound(*full_positions(ref0, ref1))
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    short = bound(lower, upper, error_low, error_high, snapshots)
    assert full.dnl_lsb <= short.dnl_lsb - 0.05
    assert short.dnl_lsb == pytest.approx(0.2, abs=1e-9)
    assert bound(lower, upper, error_low, error_high).dnl_lsb == pytest.approx(0.4, abs=1e-9)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: a step between two unswept readings of a row is taken within "
                          "each snapshot of the row, so tap nets that stay inside the row's swept range "
                          "but move between two unswept codes read DNL and monotonic better than the "
                          "full form")
@pytest.mark.parametrize("height", [0.4, -1.6], ids=["dnl", "falling"])
def test_snapshots_bound_a_bump_between_unswept_codes(height):
    ref0, ref1, taps = string_with_bump(height, lambda code: code >= 60)
    assert in_row_ranges(taps)
    full = bound(*full_positions(ref0, ref1))
    short = bound(*short_form(ref0, ref1, taps))
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9 and short.monotonic <= full.monotonic


@pytest.mark.parametrize("height", [0.4, -1.6], ids=["dnl", "falling"])
def test_taps_ranges_bound_a_bump_between_unswept_codes(height):
    ref0, ref1, taps = string_with_bump(height, lambda code: code >= 60)
    full = bound(*full_positions(ref0, ref1))
    short = bound(*short_form(ref0, ref1, taps)[:4])
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9 and short.monotonic <= full.monotonic


# The string above T9 moves once the code reaches a given code, by a ramp from T9 to nothing
# at T256.
def string_moved_at(code, move):
    ramp = np.array([move * (TAPS - 1 - j) / (TAPS - 10) if j >= 9 else 0.0 for j in range(TAPS)])
    taps = np.array([tap_nets(each) + LSB * ramp * (each >= code) for each in range(CODES)])
    return full_form(taps=taps)


# Moved at code 61, between swept codes 56 and 63 of row 7: every unswept tap net stays inside
# its row's swept range, so the taps' ranges alone bound the full form.
@pytest.mark.parametrize("move", [0.2, -1.5], ids=["dnl", "falling"])
def test_taps_ranges_bound_a_string_moved_within_a_row(move):
    ref0, ref1, taps = string_moved_at(61, move)
    assert in_row_ranges(taps)
    full = bound(*full_positions(ref0, ref1))
    assert tuple(position.code for position in full.dnl_at) == (60, 61)
    assert full.monotonic == (move > 0)
    short = bound(*short_form(ref0, ref1, taps)[:4])
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9 and short.monotonic <= full.monotonic


# Moved at code 9: swept code 8 reads the string before the move, unswept code 9 of the same
# row after it, outside the range of the row's one swept code.
MOVED_PAST_8 = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: an unswept code's tap nets are taken to lie within the range of its row's "
           "swept codes, so a string that moves between swept code 8 and unswept code 9 reads DNL "
           "better than the full form")


@MOVED_PAST_8
@pytest.mark.parametrize("move", [0.2, -1.2], ids=["dnl", "falling"])
def test_taps_ranges_bound_a_moved_string(move):
    ref0, ref1, taps = string_moved_at(9, move)
    full = bound(*full_positions(ref0, ref1))
    assert tuple(position.code for position in full.dnl_at) == (8, 9)
    short = bound(*short_form(ref0, ref1, taps)[:4])
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9 and short.monotonic <= full.monotonic


@MOVED_PAST_8
@pytest.mark.parametrize("move", [0.2, -1.2], ids=["dnl", "falling"])
def test_snapshots_bound_a_moved_string(move):
    ref0, ref1, taps = string_moved_at(9, move)
    full = bound(*full_positions(ref0, ref1))
    short = bound(*short_form(ref0, ref1, taps))
    assert short.dnl_lsb >= full.dnl_lsb - 1e-9 and short.monotonic <= full.monotonic


# THE INTERVAL RULE

def test_unswept_reading_spans_the_decoder_errors():
    ref0, ref1, taps = full_form(decoder={("REF0", 64): -0.1, ("REF1", 192): 0.15})
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    assert (error_low / LSB, error_high / LSB) == pytest.approx((-0.1, 0.15), abs=1e-12)
    assert lower[64].swept and lower[64].low == lower[64].high == ref0[64]
    unswept = lower[100]
    assert not unswept.swept
    assert ((unswept.low - START) / LSB, (unswept.high - START) / LSB) == pytest.approx((99.9, 100.15))
    assert sorted(snapshots) == SHORT and list(snapshots[64]) == list(taps[64])


# T100 is 0.2 LSB high across row 12 and 0.1 LSB low at code 255; T60 is 0.3 LSB high at code
# 63 alone. No swept code reads either tap.
def test_unswept_reading_takes_its_rows_swept_codes():
    taps = np.array([tap_nets(code) for code in range(CODES)])
    taps[96:104, 100] += 0.2 * LSB
    taps[255, 100] -= 0.1 * LSB
    taps[63, 60] += 0.3 * LSB
    ref0, ref1, taps = full_form(taps=taps)
    lower = short_form(ref0, ref1, taps)[0]
    assert not (lower[100].swept or lower[60].swept)
    assert ((lower[100].low - START) / LSB, (lower[100].high - START) / LSB) == pytest.approx((100.2, 100.2))
    assert ((lower[60].low - START) / LSB, (lower[60].high - START) / LSB) == pytest.approx((60, 60.3))


def test_row_without_a_swept_code_takes_every_swept_code():
    taps = np.array([tap_nets(code) for code in range(CODES)])
    taps[96:104, 100] += 0.2 * LSB
    taps[255, 100] -= 0.1 * LSB
    ref0, ref1, taps = full_form(taps=taps)
    lower = short_form(ref0, ref1, taps, [code for code in SHORT if code // 8 != 12])[0]
    assert ((lower[100].low - START) / LSB, (lower[100].high - START) / LSB) == pytest.approx((99.9, 100))


@pytest.mark.parametrize("with_snapshots", [True, False], ids=["snapshots", "ranges"])
def test_unswept_neighbours_read_the_range(with_snapshots):
    ref0, ref1, taps = full_form(decoder={("REF0", 64): -0.1, ("REF1", 192): 0.15})
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    figures = bound(lower, upper, error_low, error_high, snapshots if with_snapshots else None)
    assert figures.dnl_lsb == pytest.approx(0.25, abs=1e-12)
    assert figures.inl_lsb == pytest.approx(0.15, abs=1e-12)


# A swept code 8r with no decoder error beside unswept code 8r + 1: the step between them
# spans the range once, half of it each side of one LSB.
def test_swept_neighbour_widens_the_step_once():
    ref0, ref1, taps = full_form(decoder={("REF0", 64): -0.125, ("REF1", 192): 0.125})
    lower = short_form(ref0, ref1, taps)[0]
    below, above = lower[8], lower[9]
    assert below.swept and not above.swept
    assert ((above.low - below.high) / LSB, (above.high - below.low) / LSB) == (0.875, 1.125)
    assert ((lower[10].high - above.low) / LSB, (lower[10].low - above.high) / LSB) == (1.25, 0.75)


@pytest.mark.parametrize("half_range, rising", [(0.5, 0), (0.5 - 2.0 ** -10, 1)])
def test_step_touching_zero_is_not_rising(half_range, rising):
    ref0, ref1, taps = full_form(decoder={("REF0", 64): -half_range, ("REF1", 192): half_range})
    figures = bound(*short_form(ref0, ref1, taps))
    assert figures.monotonic == rising
    assert figures.dnl_lsb == 2 * half_range


# WORST OF UNEQUAL READINGS, BOTH ORDERS

@pytest.mark.parametrize("decoder", [
    {("REF0", 64): -0.1, ("REF1", 192): 0.2},
    {("REF0", 64): 0.2, ("REF1", 192): -0.1},
    {("REF1", 64): 0.2, ("REF0", 192): -0.1},
    {("REF1", 64): -0.1, ("REF0", 192): 0.2},
])
def test_decoder_errors_either_order(decoder):
    ref0, ref1, taps = full_form(decoder=decoder)
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    assert (error_low / LSB, error_high / LSB) == pytest.approx((-0.1, 0.2), abs=1e-12)
    figures = bound(lower, upper, error_low, error_high, snapshots)
    assert figures.dnl_lsb == pytest.approx(0.3, abs=1e-12)
    assert figures.inl_lsb == pytest.approx(0.2, abs=1e-12)


# Tap 78 is REF0's at code 78 and tap 203 REF1's at code 203; neither code is swept.
@pytest.mark.parametrize("errors, code, output", [
    ({78: 0.2, 203: -0.3}, 203, "REF1"),
    ({78: -0.3, 203: 0.2}, 78, "REF0"),
])
def test_worst_unswept_reading_either_order(errors, code, output):
    ref0, ref1, taps = full_form(errors=errors, decoder={("REF0", 64): -0.1, ("REF1", 192): 0.1})
    lower, upper, error_low, error_high, snapshots = short_form(ref0, ref1, taps)
    figures = bound(lower, upper, error_low, error_high, snapshots)
    assert (figures.inl_at.code, figures.inl_at.output, figures.inl_at.swept) == (code, output, False)
    assert figures.inl_lsb == pytest.approx(0.4, abs=1e-9)

    worst, at = model_bound(lower, upper, model_of(), lsb=LSB)
    assert (at.code, at.output) == (code, output)
    assert worst == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("shifts, code, output", [
    ({("REF0", 40): 0.3, ("REF1", 201): -0.4}, 201, "REF1"),
    ({("REF0", 40): -0.4, ("REF1", 201): 0.3}, 40, "REF0"),
])
def test_model_bound_either_order(shifts, code, output):
    ref0, ref1, _ = full_form(decoder=shifts)
    worst, at = model_bound(*full_positions(ref0, ref1), model_of(), lsb=LSB)
    assert worst == pytest.approx(0.4, abs=1e-9)
    assert (at.code, at.output) == (code, output)


# POSITIONS REFUSED

def swept_arrays(codes=SHORT):
    ref0, ref1, taps = full_form()
    return [ref0[c] for c in codes], [ref1[c] for c in codes], taps[codes]


@pytest.mark.parametrize("change", [
    lambda ref0, ref1, taps: (ref0[:-1], ref1[:-1], taps),
    lambda ref0, ref1, taps: (ref0, ref1, taps[:, :-1]),
    lambda ref0, ref1, taps: (ref0, ref1, taps[:-1]),
    lambda ref0, ref1, taps: (ref0, ref1, taps.T),
    lambda ref0, ref1, taps: (ref0[:5] + [math.nan] + ref0[6:], ref1, taps),
    lambda ref0, ref1, taps: (ref0, ref1[:-1] + [math.inf], taps),
    lambda ref0, ref1, taps: (ref0, ref1, np.where(taps == taps[3, 77], -math.inf, taps)),
], ids=["readings_short", "taps_short", "point_short", "transposed", "nan", "inf", "tap_minus_inf"])
def test_positions_refuse(change):
    with pytest.raises(DcError):
        positions(SHORT, *change(*swept_arrays()))


# CODE LIST

def codes_file(tmp_path, text):
    path = tmp_path / "short.codes"
    path.write_text(text)
    return path


def test_code_list_with_comments(tmp_path):
    path = codes_file(tmp_path, "# codes\n0\n\n 8 \n# top\n255\n")
    assert read_codes(path) == [0, 8, 255]


def test_committed_code_list():
    assert read_codes(ROOT / "benches/dac8_dc_short.codes")[:3] == [0, 8, 16]


@pytest.mark.parametrize("text, message", [
    ("", "no code"),
    ("# none\n\n", "no code"),
    ("0\n16\n8\n255\n", "do not rise"),
    ("0\n8\n8\n255\n", "do not rise"),
    ("0\n256\n", "'256' is not a code"),
    ("0\n-1\n255\n", "'-1' is not a code"),
    ("0\n8x\n255\n", "'8x' is not a code"),
    ("0\n8 9\n255\n", "'8 9' is not a code"),
    ("0\n8.0\n255\n", "'8.0' is not a code"),
    ("8\n255\n", "code 0"),
    ("0\n254\n", "code 255"),
], ids=["empty", "comments_only", "not_rising", "twice", "256", "negative", "garbled",
        "two_on_a_line", "decimal", "no_0", "no_255"])
def test_code_list_refused(tmp_path, text, message):
    with pytest.raises(DcError, match=message):
        read_codes(codes_file(tmp_path, text))


def test_code_list_digit_of_another_script(tmp_path):
    with pytest.raises(DcError, match="is not a code"):
        read_codes(codes_file(tmp_path, "0\n\u0663\n255\n"))


def test_code_list_missing(tmp_path):
    with pytest.raises(DcError, match="no such code list"):
        read_codes(tmp_path / "none.codes")


# RAW FILE

def write_short_raw(path, codes, ref0, ref1, taps, binary=False, drop=None):
    vectors = {"v(code)": codes, "v(ref0)": ref0, "v(ref1)": ref1}
    vectors.update(zip(tap_names(), np.asarray(taps).T))
    vectors.pop(drop, None)
    return write_raw(path, "DC transfer characteristic", vectors, binary=binary, title="* dac8 dc short")


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_sweep_reads_back(tmp_path, binary):
    ref0, ref1, taps = swept_arrays()
    path = write_short_raw(tmp_path / "dc.raw", SHORT, ref0, ref1, taps, binary=binary)
    read_ref0, read_ref1, read_taps = sweep(path, SHORT)
    assert list(read_ref0) == ref0 and list(read_ref1) == ref1
    assert read_taps.shape == (len(SHORT), TAPS) and np.array_equal(read_taps, taps)


def test_sweep_missing_raw(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        sweep(tmp_path / "dc.raw", SHORT)


def test_sweep_missing_tap_net(tmp_path):
    path = write_short_raw(tmp_path / "dc.raw", SHORT, *swept_arrays(), drop="v(xdut.t77)")
    with pytest.raises(RawError, match=r"no vector v\(xdut.t77\)"):
        sweep(path, SHORT)


def test_sweep_truncated_binary(tmp_path):
    path = write_short_raw(tmp_path / "dc.raw", SHORT, *swept_arrays(), binary=True)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawError):
        sweep(path, SHORT)


def test_sweep_garbled_value(tmp_path):
    path = write_short_raw(tmp_path / "dc.raw", SHORT, *swept_arrays())
    path.write_text(path.read_text().replace("2.500000000000000e-01", "2.5e-01x", 1))
    with pytest.raises(RawError, match="not a readable raw file"):
        sweep(path, SHORT)


def test_sweep_at_the_wrong_code(tmp_path):
    codes = list(SHORT)
    codes[3] = 25
    path = write_short_raw(tmp_path / "dc.raw", codes, *swept_arrays())
    with pytest.raises(DcError, match="point 3 of the sweep is at code 25, not 24"):
        sweep(path, SHORT)


@pytest.mark.parametrize("codes", [SHORT[:-1], SHORT + [255]], ids=["one_less", "one_more"])
def test_sweep_wrong_point_count(tmp_path, codes):
    path = write_short_raw(tmp_path / "dc.raw", codes, *swept_arrays(codes))
    with pytest.raises(RawError, match=f"has {len(codes)} points, not {len(SHORT)}"):
        sweep(path, SHORT)


# THE POST ON A RUN FOLDER
# The dac8 of the ladder tests without its wire: taps in even steps from 0.2 V to 1.6 V.

VOLT_LSB = 1.4 / 256


@pytest.fixture
def fixed_units(monkeypatch):
    monkeypatch.setattr(ladder, "kit_ohms", lambda run_deck, keys, folder: {(UNIT, 1): 1000.0})


def short_folder(tmp_path, errors=None, decoder=None, codes=SHORT):
    netlist = dac_netlist(tmp_path / "cells.spice", wire=None)
    model = ladder.model_readings(netlist, {(UNIT, 1): 1000.0})
    nets = [model.ref0[j] if j % 2 == 0 else model.ref1[j] for j in range(CODES)] + [model.ref0[-1]]
    nets = [volts + VOLT_LSB * (errors or {}).get(j, 0) for j, volts in enumerate(nets)]
    decoder = decoder or {}
    ref0, ref1 = ([nets[reading_tap(c, output)] + VOLT_LSB * decoder.get((name, c), 0) for c in codes]
                  for output, name in enumerate(("REF0", "REF1")))
    write_short_raw(tmp_path / "dc.raw", codes, ref0, ref1, [nets] * len(codes))
    (tmp_path / "run.sp").write_text("* run at nokit\n.include cells.spice\n")
    codes_path = codes_file(tmp_path, "\n".join(map(str, codes)) + "\n")
    return [str(codes_path), str(tmp_path), str(netlist)]


def test_ideal_dac(tmp_path, capsys, fixed_units):
    main(["dac8_dc_short", *short_folder(tmp_path)])
    out = capsys.readouterr().out
    assert figures_of(out) == pytest.approx({"inl_lsb": 0, "dnl_lsb": 0, "monotonic": 1,
                                          "model_error_lsb": 0}, abs=1e-9)
    assert "* 36 codes swept" in out


# Decoder errors of equal size and opposite sign: the range is twice the size, an unswept
# step reads it as DNL, and a range of one LSB leaves that step flat.
@pytest.mark.parametrize("half_range, name, value", [
    (0.12505, "dnl_lsb", 0.2501),
    (0.12495, "dnl_lsb", 0.2499),
    (0.50005, "monotonic", 0),
    (0.49995, "monotonic", 1),
])
def test_printed_figure_just_past_its_limit(tmp_path, capsys, fixed_units, half_range, name, value):
    decoder = {("REF0", 64): -half_range, ("REF1", 192): half_range}
    main(["dac8_dc_short", *short_folder(tmp_path, decoder=decoder)])
    assert figures_of(capsys.readouterr().out)[name] == value


# Tap 77 is read at unswept codes 76 and 77 only, 0.3 LSB high, and a swept code reads its tap
# the rest of the way to 0.5 LSB high.
@pytest.mark.parametrize("decoder_error, inl", [(0.2001, 0.5001), (0.1999, 0.4999)])
def test_printed_inl_just_past_its_limit(tmp_path, capsys, fixed_units, decoder_error, inl):
    main(["dac8_dc_short", *short_folder(tmp_path, errors={77: 0.3},
                                         decoder={("REF1", 128): decoder_error})])
    out = capsys.readouterr().out
    assert figures_of(out)["inl_lsb"] == inl
    assert "* worst INL at T77 on REF1 at code 77, bounded from its tap net" in out


def test_netlist_the_model_cannot_read(tmp_path, capsys, fixed_units):
    argv = short_folder(tmp_path)
    dac_netlist(Path(argv[2]), wire=None, skip={(24, 8, "p")})
    main(["dac8_dc_short", *argv])
    out = capsys.readouterr().out
    assert "model_error_lsb not measured" in out and "model_error_lsb =" not in out
    assert set(figures_of(out)) == {"inl_lsb", "dnl_lsb", "monotonic"}


def test_missing_netlist(tmp_path, capsys, fixed_units):
    argv = short_folder(tmp_path)
    main(["dac8_dc_short", argv[0], argv[1], str(tmp_path / "none.spice")])
    out = capsys.readouterr().out
    assert "model_error_lsb not measured" in out and "no such netlist" in out


@pytest.mark.parametrize("argv, message", [
    (["dac8_dc_short"], "code list"),
    (["dac8_dc_short", "CODES"], "SIGNOFF_DIR"),
    (["dac8_dc_short", "CODES", "FOLDER"], "SIGNOFF_NETLIST"),
])
def test_post_arguments(tmp_path, monkeypatch, argv, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    argv = [str(codes_file(tmp_path, "0\n255\n")) if word == "CODES" else word for word in argv]
    with pytest.raises(SystemExit, match=message):
        main(argv)


def test_post_missing_raw(tmp_path, fixed_units):
    argv = short_folder(tmp_path)
    (tmp_path / "dc.raw").unlink()
    with pytest.raises(RawError, match="no such raw file"):
        main(["dac8_dc_short", *argv])


# THE GENERATOR

def generate(tmp_path, report):
    return subprocess.run(["tclsh", "benches/dc/gen_short.tcl", str(report), str(tmp_path / "short.sp"),
                           str(tmp_path / "short.codes")], cwd=ROOT, capture_output=True, text=True)


def test_committed_deck_and_codes_are_what_the_generator_writes(tmp_path):
    run = generate(tmp_path, "benches/dc/full_report.csv")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "short.sp").read_bytes() == (ROOT / "benches/dac8_dc_short.sp").read_bytes()
    assert (tmp_path / "short.codes").read_bytes() == (ROOT / "benches/dac8_dc_short.codes").read_bytes()


def report_with(tmp_path, old, new):
    text = (ROOT / "benches/dc/full_report.csv").read_text()
    assert old in text
    path = tmp_path / "report.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_report_code_joins_the_list(tmp_path):
    run = generate(tmp_path, report_with(tmp_path, "tt,0.00361029,192,", "tt,0.00361029,7,"))
    assert run.returncode == 0, run.stderr
    codes = read_codes(tmp_path / "short.codes")
    assert 7 in codes and len(codes) == 39
    deck = (tmp_path / "short.sp").read_text()
    assert "+ 0, 0, 1, 7, 2, 8," in deck and "dc vindex 0 38 1" in deck


@pytest.mark.parametrize("old, new, message", [
    (",model_code,", ",model,", "no column model_code"),
    ("tt,0.00361029,192,", "tt,0.00361029,16x,", "'16x' is not a code"),
    ("tt,0.00361029,192,", "tt,0.00361029,256,", "'256' is not a code"),
    ("tt,0.00361029,192,", "tt,0.00361029,,", "'' is not a code"),
    ("tt,0.00361029,192,", "tt,0.00361029,192,0,", "has 13 fields, not 12"),
], ids=["no_column", "garbled_code", "code_256", "empty_code", "extra_field"])
def test_generator_refuses_a_bad_report(tmp_path, old, new, message):
    run = generate(tmp_path, report_with(tmp_path, old, new))
    assert run.returncode != 0 and message in run.stderr


def test_generator_refuses_a_report_of_no_corner(tmp_path):
    path = tmp_path / "report.csv"
    path.write_text((ROOT / "benches/dc/full_report.csv").read_text().splitlines(keepends=True)[1])
    run = generate(tmp_path, path)
    assert run.returncode != 0 and "names no corner" in run.stderr


def test_generator_refuses_a_missing_report(tmp_path):
    run = generate(tmp_path, tmp_path / "none.csv")
    assert run.returncode != 0 and "no full-form report" in run.stderr
