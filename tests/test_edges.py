import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.edges import EdgeError, read_log, worst

ROOT = Path(__file__).resolve().parent.parent
LINES = ["b", "nb", "s", "ns", "a", "na", "a0", "a1", "dl3", "ndl3", "dl4", "ndl4", "dl5", "ndl5",
         "dl6", "ndl6", "dl7", "ndl7"]


# An ngspice log of the edge bench, every edge 1 ns rising and 0.5 ns falling unless given
def write_log(path, values=None, extra=""):
    values = values or {}
    text = ["Circuit: * dac8 predecoder edges", ""]
    for line in LINES:
        rise, fall = values.get(line, ("1.000000e-09", "5.000000e-10"))
        text.append(f"rise_{line}              =  {rise} targ=  4.7e-08 trig=  4.5e-08")
        text.append(f"fall_{line}              =  {fall} targ=  6.6e-08 trig=  6.5e-08")
    path.write_text("\n".join(text) + "\n" + extra)
    return path


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    write_log(folder / "edges_tt.log", {"s": ("1.500000e-09", "7.000000e-10")})
    write_log(folder / "edges_ss_lv.log", {"s": ("1.999000e-09", "9.000000e-10"),
                                          "dl3": ("1.800000e-09", "8.000000e-10")})
    write_log(folder / "past_limit.log", {"ns": ("2.000000e-09", "9.000000e-10")})
    write_log(folder / "garbled.log", {"a0": ("1.0e-9x", "5.000000e-10")})
    write_log(folder / "negative.log", {"a": ("-1.000000e-09", "5.000000e-10")})
    write_log(folder / "failed.log", extra="Error: measure  rise_b  :  TRIG  out of interval\n")
    missing = write_log(folder / "missing.log")
    missing.write_text(missing.read_text().replace("fall_dl7 ", "fall_dl7x "))
    return folder


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.edges", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_log_is_read_in_ns(cases):
    edges = read_log(cases / "edges_ss_lv.log")
    assert edges["s"] == pytest.approx((1.999, 0.9))
    assert edges["dl3"] == pytest.approx((1.8, 0.8))
    assert len(edges) == 18


def test_just_under_the_limit_passes(cases, tmp_path):
    for name in ("edges_tt.log", "edges_ss_lv.log"):
        shutil.copy(cases / name, tmp_path / name)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "slowest_edge_ns = 1.999  (rise of S at ss_lv)" in result.stdout


def test_at_the_limit_fails(cases, tmp_path):
    shutil.copy(cases / "edges_tt.log", tmp_path / "edges_tt.log")
    shutil.copy(cases / "past_limit.log", tmp_path / "edges_ff_lv.log")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "rise of NS at ff_lv takes 2.000 ns" in result.stderr


@pytest.mark.parametrize("order", [("tt", "ss_lv"), ("ss_lv", "tt")])
def test_worst_is_the_slowest_in_either_order(cases, order):
    logs = {"tt": read_log(cases / "edges_tt.log"), "ss_lv": read_log(cases / "edges_ss_lv.log")}
    value, corner, line, kind = worst({corner: logs[corner] for corner in order})
    assert (round(value, 3), corner, line, kind) == (1.999, "ss_lv", "s", "rise")


def test_slower_fall_is_taken_over_rise():
    edges = {"tt": {"s": (1.0, 1.2), "b": (1.1, 0.4)}}
    assert worst(edges) == (1.2, "tt", "s", "fall")
    edges = {"tt": {"b": (1.1, 0.4), "s": (1.0, 1.2)}}
    assert worst(edges) == (1.2, "tt", "s", "fall")


@pytest.mark.parametrize("name, message", [
    ("missing.log", "no fall_dl7"),
    ("garbled.log", "rise_a0 = 1.0e-9x is not a number"),
    ("failed.log", "error or a failed measure"),
    ("negative.log", "is not a positive time"),
    ("no_such.log", "no such log"),
])
def test_bad_logs_fail(cases, name, message):
    with pytest.raises(EdgeError, match=message):
        read_log(cases / name)


def test_empty_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no edges_*.log" in result.stderr


def test_no_edges_fails():
    with pytest.raises(EdgeError, match="no edges"):
        worst({})
