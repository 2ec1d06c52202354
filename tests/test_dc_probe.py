import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches/dc_cost/probe.tcl"

RUN_DECK = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.option seed=1 rshunt=1e12 klu noopiter gminfactor=100
.temp 27
.include cells.spice
xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8
.end
"""

# two fingers of row 3's switch on M5, one finger of another switch, and a logic device
CELLS = """.subckt dac8 D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS
X0 t29 xdec_xrow3_a2g xdec_xrow3_m5 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=1.48 as=0.365 ps=2.73 w=1 l=0.15
X1 xdec_xrow3_m5 xdec_xrow3_a2g t29 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.365 pd=2.73 as=0.24 ps=1.48 w=1 l=0.15
X2 xdec_xrow3_m6 xdec_s xdec_e3 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X3 xdec_xpre_bd0 xdec_xpre_nd0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=4.94 as=0.94 ps=4.94 w=2 l=0.15
C0 t29 VSS 1.5f
.ends
"""


def probe(tmp_path, *settings, deck=RUN_DECK, cells=CELLS):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    if deck is not None:
        (run / "run.sp").write_text(deck)
    if cells is not None:
        (run / "cells.spice").write_text(cells)
    out = tmp_path / "probe"
    result = subprocess.run(["tclsh", str(GENERATOR), str(run / "run.sp"), str(out), *settings],
                            capture_output=True, text=True, timeout=60)
    return result, out


def devices(path):
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


def test_header_keeps_seed_and_shunt_and_takes_the_probe_options(tmp_path):
    result, out = probe(tmp_path, "options=klu,noopiter")
    assert result.returncode == 0, result.stderr
    lines = (out / "probe.sp").read_text().splitlines()
    assert lines[0] == "* run at tt, 1.8 V, 27 C"
    assert ".option seed=1 rshunt=1e12" in lines
    assert ".option klu noopiter" in lines
    assert not any("gminfactor" in line for line in lines)
    assert lines.index(".option klu noopiter") < lines.index(".include cells.spice")
    assert "dc vcode 0 15 1" in lines
    assert (out / "cells.spice").read_text() == CELLS


def code_of(deck, point):
    """D0..D7 that the deck's behavioural sources give at one sweep point, as a code."""
    code = 0
    for line in deck.splitlines():
        match = re.fullmatch(r"bd(\d) D\d 0 v = \{vdd\} \* (.*)", line)
        if match:
            expression = match.group(2).replace("v(CODE)", str(point))
            value = eval(expression, {"floor": math.floor, "abs": abs, "__builtins__": {}})
            assert value in (0, 1)
            code |= value << int(match.group(1))
    return code


def test_binary_order(tmp_path):
    result, out = probe(tmp_path, "codes=256")
    assert result.returncode == 0, result.stderr
    deck = (out / "probe.sp").read_text()
    assert [code_of(deck, point) for point in range(256)] == list(range(256))


def test_gray_order_flips_one_bit_a_step(tmp_path):
    result, out = probe(tmp_path, "codes=256", "order=gray")
    assert result.returncode == 0, result.stderr
    deck = (out / "probe.sp").read_text()
    codes = [code_of(deck, point) for point in range(256)]
    assert sorted(codes) == list(range(256))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_repeat_holds_each_code(tmp_path):
    result, out = probe(tmp_path, "codes=4", "repeat=3")
    assert result.returncode == 0, result.stderr
    deck = (out / "probe.sp").read_text()
    assert "dc vcode 0 11 1" in deck
    assert [code_of(deck, point) for point in range(12)] == [0, 0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3]


def test_parks(tmp_path):
    result, out = probe(tmp_path, "netlist=parks")
    assert result.returncode == 0, result.stderr
    added = devices(out / "cells.spice")[4:]
    assert len(added) == 32 * (2 + 11)
    assert "Xpark_xdec_xrow31_m8 xdec_xrow31_m8 xdec_xrow31_park VSS VSS " \
           "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in added
    assert "Xparkp0 xdec_xrow0_park xdec_xrow0_xdec_sel VDD VDD " \
           "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15" in added
    assert (out / "cells.spice").read_text().rstrip().endswith(".ends")


def test_merged_fingers(tmp_path):
    result, out = probe(tmp_path, "netlist=merged")
    assert result.returncode == 0, result.stderr
    found = devices(out / "cells.spice")
    assert len(found) == 3
    assert "X0 t29 xdec_xrow3_a2g xdec_xrow3_m5 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.48 pd=2.96 " \
           "as=0.73 ps=5.46 w=2 l=0.15" in found
    assert found[:2] == devices(tmp_path / "run/cells.spice")[2:4]


@pytest.mark.parametrize("setting", ["codes=0", "codes=257", "codes=x", "repeat=0", "order=random",
                                     "netlist=extracted", "speed=2", "codes"])
def test_bad_setting(tmp_path, setting):
    result, out = probe(tmp_path, setting)
    assert result.returncode != 0
    assert not (out / "probe.sp").exists()


@pytest.mark.parametrize("deck, cells, message", [
    (None, CELLS, "couldn't open"),
    (RUN_DECK.replace(".include cells.spice\n", ""), CELLS, "no '.include cells.spice' line"),
    (RUN_DECK, None, "cells.spice beside the run deck"),
    (RUN_DECK, CELLS.replace(".ends\n", ""), "holds no .ends"),
])
def test_missing_or_garbled_input(tmp_path, deck, cells, message):
    result, out = probe(tmp_path, deck=deck, cells=cells)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (out / "probe.sp").exists()
