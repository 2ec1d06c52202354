import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawError, read
from raw_cases import raw_bytes, raw_text, run_case, write_raw

CASES = Path(__file__).parent / "cases"
FIXTURE_NAMES = ["time", "v(in)", "v(mid)", "v(out)", "i(vin)"]

OPERATING_POINT = raw_text("Operating Point", {"v(T0)": [0.2], "v(T1)": [0.9], "i(vrefh)": [-1.75e-4]},
                           title="* two plots")
SWEEP = raw_text("DC transfer characteristic", {"v(v-sweep)": [0.0, 0.5, 1.0], "v(out)": [0.1, 0.3, 0.5]},
                 title="* two plots")
VALID = OPERATING_POINT + SWEEP
SWEEP_NAMES = ["v(v-sweep)", "v(out)"]


def write(tmp_path, text):
    path = tmp_path / "case.raw"
    path.write_text(text)
    return path


# THE RC CHAIN
# tests/cases/reader_rc.sp writes one transient twice, as an ASCII and as a binary raw file.

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reader_rc")
    run_case("reader_rc.sp", folder)
    return folder


def test_rc_chain(rc_run):
    vectors = read(rc_run / "reader_rc.raw", FIXTURE_NAMES, points=352)
    assert list(vectors) == FIXTURE_NAMES
    times = vectors["time"]
    assert times[0] == 0.0 and times[-1] == pytest.approx(160e-9, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    assert vectors["v(in)"][0] == 0.2
    assert vectors["v(in)"][-1] == pytest.approx(1.5, abs=1e-12)

    assert vectors["v(mid)"][-1] == pytest.approx(rc_chain()[0], abs=1e-4)
    assert vectors["v(out)"][-1] == pytest.approx(rc_chain()[1], abs=1e-4)
    assert vectors["i(vin)"][-1] == pytest.approx((rc_chain()[0] - 1.5) / 10e3, rel=0.02)


# mid and out at 160 ns, solved from the chain's two poles (2.5 ns and 10 ns) with each
# 0.2 ns ramp taken as a step at its centre
def rc_chain():
    r1, c1, r2, c2 = 10e3, 0.5e-12, 20e3, 0.25e-12
    a = np.array([[-(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1)], [1 / (r2 * c2), -1 / (r2 * c2)]])
    b = np.array([1 / (r1 * c1), 0.0])
    rates, modes = np.linalg.eig(a)
    state = np.array([0.2, 0.2])
    for start, stop, level in [(10.1e-9, 60.1e-9, 1.0), (60.1e-9, 110.1e-9, 0.6), (110.1e-9, 160e-9, 1.5)]:
        settled = -np.linalg.solve(a, b * level)
        decay = np.diag(np.exp(rates * (stop - start)))
        state = settled + modes @ decay @ np.linalg.solve(modes, state - settled)
    return state


# The binary file must read within the 15 digits of the ASCII one.
def test_ascii_and_binary_of_one_run(rc_run):
    ascii = read(rc_run / "reader_rc.raw", FIXTURE_NAMES, points=352)
    binary = read(rc_run / "reader_rc_binary.raw", FIXTURE_NAMES, points=352)
    for name in FIXTURE_NAMES:
        assert binary[name] == pytest.approx(ascii[name], rel=1e-14, abs=1e-300), name


# PLOTS AND NAMES

def test_one_plot_by_name(tmp_path):
    path = write(tmp_path, VALID)
    vectors = read(path, SWEEP_NAMES, plot="DC transfer characteristic")
    assert vectors["v(v-sweep)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["v(out)"].tolist() == [0.1, 0.3, 0.5]
    assert read(path, ["i(vrefh)"], plot="Operating Point")["i(vrefh)"].tolist() == [-1.75e-4]


def test_two_plots_unnamed(tmp_path):
    with pytest.raises(RawError, match="2 plots"):
        read(write(tmp_path, VALID), ["v(out)"])


def test_plot_not_in_file(tmp_path):
    with pytest.raises(RawError, match="0 plots are named 'Transient Analysis'"):
        read(write(tmp_path, VALID), ["v(out)"], plot="Transient Analysis")


def test_repeated_plot_name(tmp_path):
    with pytest.raises(RawError, match="2 plots are named"):
        read(write(tmp_path, OPERATING_POINT + OPERATING_POINT), ["v(t0)"], plot="Operating Point")


def test_names_without_case(tmp_path):
    vectors = read(write(tmp_path, OPERATING_POINT), ["v(t0)", "V(T1)"])
    assert vectors == {"v(t0)": [0.2], "V(T1)": [0.9]}


def test_binary_file(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(raw_bytes("DC transfer characteristic",
                               {"v(v-sweep)": [0.0, 0.5, 1.0], "v(out)": [0.1, 0.3, 0.5]}))
    assert read(path, ["v(out)"], points=3)["v(out)"].tolist() == [0.1, 0.3, 0.5]


# MISSING AND GARBLED INPUTS

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="absent.raw"):
        read(tmp_path / "absent.raw", ["v(out)"])


def test_folder_is_not_a_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path, ["v(out)"])


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
def test_missing_vector(tmp_path, binary):
    path = write_raw(tmp_path / "case.raw", "Operating Point", {"v(t0)": [0.2], "v(t1)": [0.9]}, binary=binary)
    with pytest.raises(RawError, match=r"case.raw: no vector v\(t2\)"):
        read(path, ["v(t0)", "v(t2)"])


@pytest.mark.parametrize("points", [2, 4], ids=["one_short", "one_over"])
def test_wrong_length(tmp_path, points):
    with pytest.raises(RawError, match=rf"case.raw: vector v\(v-sweep\) has 3 points, not {points}"):
        read(write(tmp_path, SWEEP), SWEEP_NAMES, points=points)


@pytest.mark.parametrize("binary", [False, True], ids=["ascii", "binary"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")], ids=["nan", "inf", "minus_inf"])
def test_not_finite(tmp_path, binary, value):
    path = write_raw(tmp_path / "case.raw", "DC transfer characteristic",
                     {"v(v-sweep)": [0.0, 0.5, 1.0], "v(out)": [0.1, value, 0.5]}, binary=binary)
    with pytest.raises(RawError, match=r"case.raw: vector v\(out\) is not finite at point 1"):
        read(path, SWEEP_NAMES)


def test_complex_plot(tmp_path):
    text = (OPERATING_POINT.replace("Flags: real", "Flags: complex")
            .replace("2.000000000000000e-01\n", "2.000000000000000e-01,0.000000000000000e+00\n")
            .replace("9.000000000000000e-01\n", "9.000000000000000e-01,1.000000000000000e-01\n")
            .replace("-1.750000000000000e-04\n", "-1.750000000000000e-04,0.000000000000000e+00\n"))
    with pytest.raises(RawError, match="complex"):
        read(write(tmp_path, text), ["v(t1)"])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    VALID.replace("No. Points: 1\n", ""),
    VALID.replace("Plotname: DC transfer characteristic\n", ""),
    VALID.replace("No. Variables: 3", "No. Variables: three"),
    VALID.replace("No. Points: 3", "No. Points: 3.0"),
    VALID.replace("No. Points: 3", "No. Points: 4"),
    VALID.removesuffix("\t5.000000000000000e-01\n\n"),
    OPERATING_POINT.replace("\t-1.750000000000000e-04\n", "") + SWEEP,
    VALID.replace("9.000000000000000e-01", "0.9V"),
    VALID.replace(" 1\t5.0", " 2\t5.0"),
    VALID.replace("Values:\n 0\t2.0", "Values:\n2.0"),
    VALID.replace("Flags: real", "Flags: complex"),
], ids=[
    "empty",
    "blank",
    "no_points_line",
    "no_plotname_line",
    "count_not_number",
    "points_not_integer",
    "more_points_announced",
    "last_plot_short",
    "first_plot_short",
    "value_with_unit",
    "point_out_of_order",
    "point_index_missing",
    "complex_flag_real_values",
])
def test_garbled(tmp_path, text):
    with pytest.raises(RawError):
        read(write(tmp_path, text), SWEEP_NAMES, plot="DC transfer characteristic")


def sweep_bytes(**options):
    return raw_bytes("DC transfer characteristic", {"v(v-sweep)": [0.0, 0.5, 1.0], "v(out)": [0.1, 0.3, 0.5]},
                     **options)


@pytest.mark.parametrize("data", [
    sweep_bytes()[:-8],
    sweep_bytes(points=4),
    sweep_bytes().replace(b"Binary:\n", b""),
    sweep_bytes().replace(b"No. Variables: 2", b"No. Variables: two"),
], ids=["last_value_cut", "more_points_announced", "no_binary_line", "count_not_number"])
def test_garbled_binary(tmp_path, data):
    path = tmp_path / "case.raw"
    path.write_bytes(data)
    with pytest.raises(RawError):
        read(path, SWEEP_NAMES)


# LISTED MISSES
# spicelib 1.6.4 reads these inputs without an error, and the checks around it cannot see them.
# Only pytest's own failure (no RawError raised, or no return) counts as the miss; any other
# error in these cases is a plain failure.

@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: spicelib takes the variables in file order, not by their index numbers")
def test_variables_out_of_order(tmp_path):
    text = VALID.replace("\t0\tv(T0)\tvoltage\n\t1\tv(T1)\tvoltage", "\t1\tv(T1)\tvoltage\n\t0\tv(T0)\tvoltage")
    with pytest.raises(RawError):
        read(write(tmp_path, text), ["v(t0)"], plot="Operating Point")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: ASCII values under a 'Binary:' line are read as doubles of the text's bytes")
def test_ascii_values_under_binary_line(tmp_path):
    text = VALID.replace("Values:\n 0\t0.0", "Binary:\n 0\t0.0")
    with pytest.raises(RawError):
        read(write(tmp_path, text), SWEEP_NAMES, plot="DC transfer characteristic")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: bytes after the last binary point are not read and not refused")
def test_binary_trailing_bytes(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(sweep_bytes() + struct.pack("<3d", 0.7, 0.8, 0.9))
    with pytest.raises(RawError):
        read(path, SWEEP_NAMES)


# spicelib 1.6.4 loops for ever when text follows an ASCII plot's last point without the
# blank line that ngspice writes there, so the reader runs in a child process.
@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: spicelib does not return on an ASCII plot followed directly by text")
def test_text_right_after_last_point(tmp_path):
    path = write(tmp_path, VALID.removesuffix("\n") + "Title: * appended\n")
    child = [sys.executable, "-c", "import sys; from measure.rawfile import read; "
             "read(sys.argv[1], ['v(out)'], plot='DC transfer characteristic')", str(path)]
    try:
        run = subprocess.run(child, cwd=Path(__file__).parent.parent, capture_output=True, text=True,
                             timeout=10)
    except subprocess.TimeoutExpired:
        pytest.fail("the reader did not return within 10 s")
    assert run.returncode != 0 and "RawError" in run.stderr
