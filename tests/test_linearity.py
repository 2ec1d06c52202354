import math

import pytest

from measure.linearity import LinearityError, linearity
from measure.rawfile import read
from raw_cases import run_case

START = 0.2
LSB = 0.005


def from_inl(errors):
    return [START + LSB * (code + error) for code, error in enumerate(errors)]


def from_dnl(errors):
    levels = [START]
    for error in errors:
        levels.append(levels[-1] + LSB * (1 + error))
    return levels


# LIMITS

@pytest.mark.parametrize("worst", [0.26, 0.24])
def test_dnl_either_side_of_limit(worst):
    figures = linearity(from_dnl([0, worst, -worst / 2, -worst / 2, 0, 0]))
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("worst", [0.51, 0.49])
def test_inl_either_side_of_limit(worst):
    rise = worst / 3
    figures = linearity(from_inl([0, rise, 2 * rise, worst, 2 * rise, rise, 0]))
    assert figures["inl_lsb"] == pytest.approx(worst, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(rise, abs=1e-9)


def test_clean_staircase():
    figures = linearity(from_inl([0] * 9))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["lsb_v"] == pytest.approx(LSB, abs=1e-12)


def test_falling_step_is_not_monotonic():
    figures = linearity(from_dnl([0, 0.6, -1.001, 0.401, 0, 0]))
    assert figures["monotonic"] == 0
    assert figures["dnl_lsb"] == pytest.approx(1.001, abs=1e-9)


def test_flat_step_is_not_monotonic():
    levels = from_inl([0] * 7)
    levels[3] = levels[2]
    levels[4] = levels[2] + 2 * LSB
    assert linearity(levels)["monotonic"] == 0


# WORST OF UNEQUAL ERRORS

@pytest.mark.parametrize("errors", [
    [0, 0, 0.3, 0, 0, -0.4, 0, 0],
    [0, 0, 0.4, 0, 0, -0.3, 0, 0],
    [0, 0, -0.4, 0, 0, 0.3, 0, 0],
    [0, 0, -0.3, 0, 0, 0.4, 0, 0],
    [0, 0.4, 0, 0, 0, 0, -0.3, 0],
    [0, -0.3, 0, 0, 0, 0, 0.4, 0],
])
def test_inl_takes_larger_magnitude(errors):
    assert linearity(from_inl(errors))["inl_lsb"] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("errors", [
    [0, 0.2, 0, -0.1, 0, -0.1, 0],
    [0, -0.2, 0, 0.1, 0, 0.1, 0],
    [0, 0.1, 0, 0.1, 0, -0.2, 0],
    [0, -0.1, 0, -0.1, 0, 0.2, 0],
    [0.2, -0.1, -0.1, 0, 0, 0, 0],
    [0, 0, 0, 0, 0.1, 0.1, -0.2],
])
def test_dnl_takes_larger_magnitude(errors):
    assert linearity(from_dnl(errors))["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)


# REJECTED INPUTS

@pytest.mark.parametrize("volts", [
    None,
    [],
    [0.2, 1.6],
    [0.2, math.nan, 1.6],
    [0.2, math.inf, 1.6],
    [0.2, 0.9, math.nan],
    [1.6, 0.9, 0.2],
    [0.2, 0.9, 0.2],
], ids=["none", "empty", "two", "nan", "inf", "nan_last", "falling", "equal_ends"])
def test_rejects(volts):
    with pytest.raises(LinearityError):
        linearity(volts)


def test_rejects_text():
    with pytest.raises(ValueError):
        linearity([0.2, "tap", 1.6])


# HAND-SOLVED LADDER

# 1k, 1k, 3k, 3k in series across 1.4 V carry 1.4 V / 8k = 0.175 mA, so the
# drops are 0.175, 0.175, 0.525 and 0.525 V and the taps sit at
# 0.2, 0.375, 0.55, 1.075 and 1.6 V.
# LSB = 1.4 V / 4 = 0.35 V; steps in LSB are 0.5, 0.5, 1.5, 1.5.
# DNL = -0.5, -0.5, +0.5, +0.5: worst 0.5 LSB.
# INL = 0, -0.5, -1.0, -0.5, 0: worst 1.0 LSB.
LADDER_TAPS = [0.2, 0.375, 0.55, 1.075, 1.6]


def test_ladder_by_hand():
    figures = linearity(LADDER_TAPS)
    assert figures["lsb_v"] == pytest.approx(0.35, abs=1e-12)
    assert figures["inl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["monotonic"] == 1


def test_ladder_in_ngspice(tmp_path):
    run_case("ladder4.sp", tmp_path)

    vectors = read(tmp_path / "ladder4.raw", [f"v(t{k})" for k in range(5)], points=1)
    taps = [vectors[f"v(t{k})"][0] for k in range(5)]
    assert taps == pytest.approx(LADDER_TAPS, abs=1e-6)

    figures = linearity(taps)
    assert figures["lsb_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert figures["monotonic"] == 1
