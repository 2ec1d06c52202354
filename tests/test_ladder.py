import math
import os
import subprocess
from pathlib import Path

import pytest

from measure.ladder import (LSB, LadderError, code_taps, compare_extractions,
                            extraction_differences, kit_ohms, model_readings, read_netlist, solve,
                            switch_points, worst_error)
from measure.ladder import main as ladder_main
from measure.ladder_extractions import main as extractions_main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIT = "sky130_fd_pr__res_high_po_5p73"
FOUR_OHMS = {(UNIT, 1): 1000.0, (UNIT, 2): 2000.0}


def variant(tmp_path, old, new, case="ladder_four.spice"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# FOUR-UNIT LADDER

def test_four_units_by_hand():
    ladder = solve(CASES / "ladder_four.spice", FOUR_OHMS)

    # X0 1000, the bridge 190/13, X1 1000, the series wire 20 + 30, X2 2000,
    # the parallel pair 40 * 60 / 100 = 24, X3 1000, and Rw0 10 before X0. The bridge is 10 then
    # 20 on one side, 20 then 10 on the other and 50 across, so its middle nodes sit 7/19 and
    # 12/19 of its 190/13 ohms above t1.
    bridge = 190 / 13
    current = 1.4 / (5084 + bridge)
    above_vrefl = {
        "vrefl": 0,
        "vrefl__a_1_2t0": 10,
        "t1": 1010,
        "t1__a_3_4t0": 1010 + 70 / 13,
        "t1__a_3_4t1": 1010 + 120 / 13,
        "t1__a_5_6t0": 1010 + bridge,
        "t2": 2010 + bridge,
        "t2__a_7_8t0": 2030 + bridge,
        "t2__a_9_9t0": 2030 + bridge,
        "t2__a_9_9t1": 2030 + bridge,
        "t2__a_7_8t1": 2060 + bridge,
        "t3": 4060 + bridge,
        "t3__a_1_1t0": 4084 + bridge,
        "vrefh": 5084 + bridge,
    }
    assert set(ladder.volts) == set(above_vrefl)
    for node, ohms in above_vrefl.items():
        assert ladder.volts[node] == pytest.approx(0.2 + ohms * current, abs=1e-9), node
    assert ladder.current == pytest.approx(current, rel=1e-9)
    assert ladder.nodes == 14
    assert ladder.core == 4


def test_held_voltages_are_the_ones_given():
    ladder = solve(CASES / "ladder_four.spice", FOUR_OHMS, vrefh=1.0, vrefl=0.0)
    assert ladder.volts["t1"] == pytest.approx(1010 / (5084 + 190 / 13), abs=1e-12)


def test_open_ladder_names_where_it_breaks():
    with pytest.raises(LadderError, match="open.* at t1,"):
        solve(CASES / "ladder_open.spice", FOUR_OHMS)


def test_floating_unit(tmp_path):
    path = variant(tmp_path, ".ends four", "X9 island island__a_1_1t0 VSS "
                   f"{UNIT} l=1\n.ends four")
    with pytest.raises(LadderError, match="island of unit X9 has no path"):
        solve(path, FOUR_OHMS)


def test_missing_vrefh_port(tmp_path):
    path = variant(tmp_path, ".subckt four VREFH VREFL VSS", ".subckt four VREFL VSS")
    with pytest.raises(LadderError, match="no port VREFH"):
        solve(path, FOUR_OHMS)


def test_vrefl_on_nothing(tmp_path):
    path = variant(tmp_path, "Rw0 VREFL VREFL__a_1_2t0 10", "Rw0 t0 VREFL__a_1_2t0 10")
    with pytest.raises(LadderError, match="VREFL touches no resistor"):
        solve(path, FOUR_OHMS)


@pytest.mark.parametrize("old, new, message", [
    ("t2__a_7_8t1 30", "t2__a_7_8t1 1.2.3", r"ladder_four.spice:12: Rw7 value '1.2.3'"),
    ("t2__a_7_8t1 30", "t2__a_7_8t1 0", "Rw7 has 0.0 ohms"),
    ("t2__a_7_8t1 30", "t2__a_7_8t1 30 tc1=1e-3", "ladder_four.spice:12: a wiring resistor"),
    ("l=2 w=5.73", "l=abc w=5.73", "ladder_four.spice:15: X2 l 'abc'"),
    ("l=2 w=5.73", "w=5.73", "X2 has no l"),
    ("l=2 w=5.73", "l=2 m=2", "X2 sets m"),
    ("C0 t1 VSS 1.5e-15", "Q0 t1 t2 VSS npn", "ladder_four.spice:20: cannot parse"),
    ("C0 t1 VSS 1.5e-15", "X9 t1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "neither a kit resistor"),
    ("C0 t1 VSS 1.5e-15", f"X9 t1 VSS {UNIT} l=1", "gives 2 nodes"),
    (".ends four", ".ends four\nR9 a b 1", "outside the .subckt"),
    (".ends four", "", "has no .ends"),
    (".ends four", ".ends four\n.subckt two a b\n.ends two", "a second .subckt"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    with pytest.raises(LadderError, match=message):
        read_netlist(variant(tmp_path, old, new))


@pytest.mark.parametrize("value", [0.0, -1000.0, float("nan"), float("inf"), "1000"])
def test_unit_of_no_ohms(value):
    with pytest.raises(LadderError, match="unit X0 comes to .* ohms"):
        solve(CASES / "ladder_four.spice", {(UNIT, 1): value, (UNIT, 2): 2000.0})


def test_unit_missing_from_ohms():
    with pytest.raises(LadderError, match=f"unit X2 is a {UNIT} of l=2.0, which ohms does not"):
        solve(CASES / "ladder_four.spice", {(UNIT, 1): 1000.0})


def test_ohms_as_a_function():
    by_function = solve(CASES / "ladder_four.spice", lambda model, l: 1000.0 * l)
    assert by_function == solve(CASES / "ladder_four.spice", FOUR_OHMS)


def test_ohms_neither_dict_nor_function():
    with pytest.raises(LadderError, match="ohms is float"):
        solve(CASES / "ladder_four.spice", 1000.0)


def test_missing_netlist(tmp_path):
    with pytest.raises(LadderError, match="no such netlist"):
        solve(tmp_path / "none.spice", FOUR_OHMS)


# KIT UNITS

FAKE_RUN_DECK = """* run at nokit, a mismatch sample
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /nokit/models.spice
.temp 27
.include cells.spice
Xdac8 D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8
.op
.end
"""
GOOD_RUN = """Circuit: * run at nokit, a mismatch sample
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ohms1 = 1.294000000000e+02
ohms0 = 1.860415880696e+02
Note: Simulation executed from .control section"""


def fake_ngspice(tmp_path, monkeypatch, output=GOOD_RUN, code=0):
    """An ngspice that prints output and exits with code, once it finds mismatch off."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
grep -Eqi 'mc_mm_switch *= *0( |$)' "$2" && ! grep -Eqi 'mc_mm_switch *= *[^ 0]' "$2" || {{
    echo "mismatch is on in $2"
    exit 1
}}
cat <<'END'
{output}
END
exit {code}
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")


def run_deck(tmp_path, old="", new=""):
    assert old in FAKE_RUN_DECK
    path = tmp_path / "run.sp"
    path.write_text(FAKE_RUN_DECK.replace(old, new, 1))
    return path


def test_kit_ohms_reads_each_unit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    keys = [(UNIT, 2), (UNIT, 1), (UNIT, 2.0)]
    ohms = kit_ohms(run_deck(tmp_path), keys, tmp_path / "units")
    assert ohms == {(UNIT, 2): 186.0415880696, (UNIT, 1): 129.4}

    deck = (tmp_path / "units" / "units.sp").read_text().splitlines()
    assert deck[:5] == ["* run at nokit, a mismatch sample", ".param MC_MM_SWITCH=0",
                        ".param MC_PR_SWITCH=0", ".include /nokit/models.spice", ".temp 27"]
    assert f"xu0 u0 0 0 {UNIT} l=2" in deck
    assert f"xu1 u1 0 0 {UNIT} l=1" in deck
    assert "vu0 u0 0 0.00546875" in deck
    assert not any("xu2" in line or "cells.spice" in line or "Xdac8" in line for line in deck)
    assert "ohms0 = 1.860415880696e+02" in (tmp_path / "units" / "units.log").read_text()


@pytest.mark.parametrize("old, new", [
    (".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH = {1}"),
    (".param MC_MM_SWITCH=1", ".PARAM corner_factor=1 mc_mm_switch=1 mismatch_factor=1"),
    (".param MC_MM_SWITCH=1", ".param\n* mismatch\n+ MC_MM_SWITCH=1"),
])
def test_mismatch_switched_off(tmp_path, monkeypatch, old, new):
    fake_ngspice(tmp_path, monkeypatch)
    assert len(kit_ohms(run_deck(tmp_path, old, new), [(UNIT, 2), (UNIT, 1)], tmp_path)) == 2


@pytest.mark.parametrize("output, code, message", [
    (GOOD_RUN.replace("ohms1 = 1.294000000000e+02\n", ""), 0, f"printed no ohms1 for {UNIT} l=1"),
    (GOOD_RUN.replace("1.294000000000e+02", "nan"), 0, f"{UNIT} l=1 comes to nan ohms"),
    (GOOD_RUN.replace("1.294000000000e+02", "-1.294e+02"), 0, "l=1 comes to -129.4 ohms"),
    (GOOD_RUN.replace("1.294000000000e+02", "0.000000000000e+00"), 0, "l=1 comes to 0.0 ohms"),
    (GOOD_RUN.replace("1.294000000000e+02", "1.2.3"), 0, "l=1 comes to '1.2.3' ohms"),
    (GOOD_RUN.replace("ohms1 = 1.294000000000e+02", "Error: no such vector ohms1"), 1,
     "ngspice exited with 1"),
])
def test_kit_ohms_bad_run(tmp_path, monkeypatch, output, code, message):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(LadderError, match=message) as raised:
        kit_ohms(run_deck(tmp_path), [(UNIT, 2), (UNIT, 1)], tmp_path / "units")
    assert str(tmp_path / "units" / "units.sp") in str(raised.value)
    assert "Note: Simulation executed" in str(raised.value)


def test_fake_ngspice_refuses_mismatch(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    (tmp_path / "units.sp").write_text(FAKE_RUN_DECK)
    run = subprocess.run(["ngspice", "-b", "units.sp"], cwd=tmp_path, capture_output=True)
    assert run.returncode == 1


@pytest.mark.parametrize("old, new, message", [
    (".include cells.spice\n", "", "'.include cells.spice' is there 0 times"),
    (".include cells.spice\n", ".include cells.spice\n.include cells.spice\n", "2 times"),
    (".param MC_MM_SWITCH=1\n", "", "no .param MC_MM_SWITCH before"),
    (".param MC_MM_SWITCH=1\n", "* .param MC_MM_SWITCH=1\n", "no .param MC_MM_SWITCH before"),
])
def test_garbled_run_deck(tmp_path, monkeypatch, old, new, message):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match=message):
        kit_ohms(run_deck(tmp_path, old, new), [(UNIT, 2)], tmp_path)


def test_mismatch_set_after_the_cells(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    deck = run_deck(tmp_path, ".param MC_MM_SWITCH=1\n", "")
    deck.write_text(deck.read_text().replace(".op", ".param MC_MM_SWITCH=0\n.op"))
    with pytest.raises(LadderError, match="no .param MC_MM_SWITCH before"):
        kit_ohms(deck, [(UNIT, 2)], tmp_path)


def test_missing_run_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match="run.sp: no such run deck"):
        kit_ohms(tmp_path / "run.sp", [(UNIT, 2)], tmp_path)


def header_file(tmp_path, old="", new=""):
    """The header file of a command bench: the run deck's lines before its cells."""
    header = FAKE_RUN_DECK[:FAKE_RUN_DECK.index(".include cells.spice")]
    assert old in header
    path = tmp_path / "header.spice"
    path.write_text(header.replace(old, new, 1))
    return path


def test_kit_ohms_from_a_header(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    ohms = kit_ohms(header_file(tmp_path), [(UNIT, 2), (UNIT, 1)], tmp_path / "units",
                    header_only=True)
    assert ohms == {(UNIT, 2): 186.0415880696, (UNIT, 1): 129.4}
    deck = (tmp_path / "units" / "units.sp").read_text().splitlines()
    assert deck[:6] == ["* run at nokit, a mismatch sample", ".param MC_MM_SWITCH=0",
                        ".param MC_PR_SWITCH=0", ".include /nokit/models.spice", ".temp 27",
                        f"xu0 u0 0 0 {UNIT} l=2"]


@pytest.mark.parametrize("old, new, message", [
    (".temp 27\n", ".temp 27\n.include cells.spice\n", "is there, and a header holds no cells"),
    (".param MC_MM_SWITCH=1\n", "", r"header.spice: no .param MC_MM_SWITCH$"),
], ids=["cells_in_header", "no_mismatch_parameter"])
def test_garbled_header(tmp_path, monkeypatch, old, new, message):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match=message):
        kit_ohms(header_file(tmp_path, old, new), [(UNIT, 2)], tmp_path, header_only=True)


def test_run_deck_is_not_a_header(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match="is there, and a header holds no cells"):
        kit_ohms(run_deck(tmp_path), [(UNIT, 2)], tmp_path, header_only=True)


def test_missing_header(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match="header.spice: no such header"):
        kit_ohms(tmp_path / "header.spice", [(UNIT, 2)], tmp_path, header_only=True)


def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LadderError, match="ngspice is not on PATH"):
        kit_ohms(run_deck(tmp_path), [(UNIT, 2)], tmp_path)


@pytest.mark.parametrize("keys, message", [
    ([], "no units"),
    ([(UNIT, 0)], "l of .* is 0"),
    ([(UNIT, float("nan"))], "l of .* is nan"),
    ([(UNIT, "2")], "l of .* is '2'"),
    ([("res; .include x", 2)], "not a kit model name"),
    ([UNIT], "not a \\(model, l\\) pair"),
])
def test_bad_keys(tmp_path, monkeypatch, keys, message):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(LadderError, match=message):
        kit_ohms(run_deck(tmp_path), keys, tmp_path)


def test_real_kit_ohms_at_tt(tmp_path):
    # The header has mismatch on, which moves a unit of l=2 by about 0.3 %, so the 0.1 % check
    # also shows that kit_ohms switched it off.
    header = (CASES / "ladder_header_tt.spice").read_text()
    deck = tmp_path / "run.sp"
    deck.write_text(header.replace("{PDK_ROOT}", os.environ["PDK_ROOT"]))
    ohms = kit_ohms(deck, [(UNIT, 2), (UNIT, 1)], tmp_path / "units")

    # models_resistors.spice, parameters_res_nom.spice and parameters_fet_tt.spice at 27 C
    def by_hand(l):
        weff = 5.73 - 0.001
        body = 325 * (l + 0.247) / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)
        return 345.8312 / (weff + 0.1558) + body

    assert ohms[(UNIT, 2)] == pytest.approx(by_hand(2), rel=1e-3)
    assert ohms[(UNIT, 1)] == pytest.approx(by_hand(1), rel=1e-3)
    assert ohms[(UNIT, 1)] < ohms[(UNIT, 2)]


# READING MAP

@pytest.mark.parametrize("code, ref0, ref1", [
    (0, (0, 0), (0, 1)),
    (1, (0, 2), (0, 1)),
    (7, (0, 8), (0, 7)),
    (8, (1, 0), (1, 1)),
    (255, (31, 8), (31, 7)),
])
def test_code_taps(code, ref0, ref1):
    assert code_taps(code) == (ref0, ref1)


@pytest.mark.parametrize("code", [-1, 256, 1.0, True, "3"])
def test_code_out_of_range(code):
    with pytest.raises(LadderError, match="code"):
        code_taps(code)


# WORST ERROR

def staircase():
    ref0 = [0.2 + LSB * (code + (code & 1)) for code in range(256)]
    ref1 = [0.2 + LSB * (code | 1) for code in range(256)]
    return ref0, ref1


@pytest.mark.parametrize("at_ref0, at_ref1, expected", [
    (0.5, 0.3, (0.5, 10, "REF0")),
    (0.3, 0.5, (0.5, 200, "REF1")),
], ids=["bigger_first", "bigger_last"])
def test_bigger_error_wins(at_ref0, at_ref1, expected):
    model = staircase()
    ref0, ref1 = staircase()
    ref0[10] += at_ref0 * LSB
    ref1[200] -= at_ref1 * LSB
    assert worst_error(ref0, ref1, model) == pytest.approx(expected)


def test_error_just_past_a_value():
    model = staircase()
    ref0, ref1 = staircase()
    ref1[3] += 1.0001 * LSB
    worst = worst_error(ref0, ref1, model)
    assert worst.error_lsb == pytest.approx(1.0001, abs=1e-9)
    assert (worst.code, worst.output) == (3, "REF1")


def test_other_lsb():
    model = staircase()
    ref0, ref1 = staircase()
    ref0[0] += 0.001
    assert worst_error(ref0, ref1, model, lsb=0.002).error_lsb == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("length", [255, 257])
@pytest.mark.parametrize("which", [0, 1, 2, 3])
def test_wrong_length(length, which):
    lists = [*staircase(), *staircase()]
    lists[which] = [0.5] * length
    with pytest.raises(LadderError, match=f"{length} values"):
        worst_error(lists[0], lists[1], (lists[2], lists[3]))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.5", None])
def test_not_a_number(value):
    ref0, ref1 = staircase()
    ref1[17] = value
    with pytest.raises(LadderError, match="REF1 at code 17"):
        worst_error(ref0, ref1, staircase())


@pytest.mark.parametrize("lsb", [0, -LSB, float("nan")])
def test_bad_lsb(lsb):
    with pytest.raises(LadderError, match="lsb"):
        worst_error(*staircase(), staircase(), lsb=lsb)


def test_model_not_a_pair():
    with pytest.raises(LadderError, match="pair"):
        worst_error(*staircase(), staircase()[0])


# WHOLE DAC

def tap_name(k):
    return {0: "VREFL", 256: "VREFH"}.get(k, f"t{k}")


def dac_netlist(path, skip=(), wrong=(), wire=10):
    """An ideal dac8 with units of 1000 ohms and each switch hung off its tap by 5 ohms.

    Tap 100 alone carries a wire of wire ohms in the string, with its nfet below and its pfet
    above the wire. wire=None gives the c extraction of the same dac8, with no wiring resistance.
    """
    lines = [".subckt dac8 D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS"]
    for k in range(256):
        start = "t100__up" if k == 100 and wire else tap_name(k)
        lines.append(f"Xu{k} {start} {tap_name(k + 1)} VSS {UNIT} l=1")
    if wire:
        lines.append(f"Rs t100 t100__up {wire}")
    for row in range(32):
        for local in range(9):
            tap = tap_name(8 * row + local + (1 if (row, local) in wrong else 0))
            chain = f"xdec_xrow{row}_m{local}__a_1_1t0"
            for kind in "np":
                if (row, local, kind) in skip:
                    continue
                piece = f"{tap}__{kind}{row}"
                if not wire:
                    piece = tap
                elif tap == "t100":
                    piece = {"n": "t100", "p": "t100__up"}[kind]
                else:
                    lines.append(f"Rw{kind}{row}_{local} {tap} {piece} 5")
                model = f"sky130_fd_pr__{kind}fet_01v8_lvt"
                ends = f"{chain} gate {piece}" if kind == "n" else f"{piece} gate {chain}"
                lines.append(f"X{kind}{row}_{local} {ends} VSS {model} w=1 l=0.15")
    lines.append(".ends dac8")
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_tap(k):
    current = 1.4 / 256010
    return 0.2 + current * (1000 * k + (10 if k > 100 else 0))


def test_whole_dac_readings(tmp_path):
    model = model_readings(dac_netlist(tmp_path / "dac8.spice"), {(UNIT, 1): 1000.0})
    for code in range(256):
        ref0_tap, ref1_tap = code + (code & 1), code | 1
        expected = [ideal_tap(ref0_tap), ideal_tap(ref1_tap)]
        for index, tap in enumerate((ref0_tap, ref1_tap)):
            if tap == 100:
                expected[index] = 0.2 + 1.4 / 256010 * 100005
        assert model.ref0[code] == pytest.approx(expected[0], abs=1e-12), code
        assert model.ref1[code] == pytest.approx(expected[1], abs=1e-12), code
    assert worst_error(model.ref0, model.ref1, model).error_lsb == 0


def test_switch_missing(tmp_path):
    path = dac_netlist(tmp_path / "dac8.spice", skip={(5, 3, "p")})
    with pytest.raises(LadderError, match="row 5 M3 has no pfet switch to t43"):
        switch_points(read_netlist(path))


def test_a_group_of_one_device_switches_reads_its_taps(tmp_path):
    n_only = {(row, local, "p") for row in range(8) for local in range(9)}
    p_only = {(row, local, "n") for row in range(24, 32) for local in range(9)}
    netlist = read_netlist(dac_netlist(tmp_path / "dac8.spice", skip=n_only | p_only))
    assert len(switch_points(netlist)[(0, 3)]) == 1
    model = model_readings(netlist, {(UNIT, 1): 1000.0})
    for code in (10, 250):
        assert model.ref0[code] == pytest.approx(ideal_tap(code + (code & 1)), abs=1e-12)


# the odd switch first in its group, and last
@pytest.mark.parametrize("skip, message", [
    ({(8, 0, "p")}, "row 8 M0 has no pfet switch to t64"),
    ({(row, local, "p") for row in range(8, 16) for local in range(9)} - {(15, 8, "p")},
     "row 8 M0 has no pfet switch to t64"),
], ids=["lone_n_only", "lone_full"])
def test_a_group_with_a_lone_odd_switch_fails(tmp_path, skip, message):
    with pytest.raises(LadderError, match=message):
        switch_points(read_netlist(dac_netlist(tmp_path / "dac8.spice", skip=skip)))


def test_a_tap_with_no_switch_fails(tmp_path):
    skip = {(row, local, "p") for row in range(8) for local in range(9)} | {(2, 5, "n")}
    with pytest.raises(LadderError, match="row 2 M5 has no switch to t21"):
        switch_points(read_netlist(dac_netlist(tmp_path / "dac8.spice", skip=skip)))


def test_switch_on_wrong_tap(tmp_path):
    path = dac_netlist(tmp_path / "dac8.spice", wrong={(7, 2)})
    with pytest.raises(LadderError, match="switches t59 onto row 7 M2, which reads t58"):
        switch_points(read_netlist(path))


# COMMAND LINE

def test_main_prints_the_model_figures(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, output=GOOD_RUN.replace("1.860415880696e+02", "1000"))
    netlist = dac_netlist(tmp_path / "dac8.spice")
    ladder_main(["ladder", str(netlist), str(run_deck(tmp_path))])
    out = capsys.readouterr().out
    assert f"* {UNIT} l=1: 1000 ohm" in out
    # 1.4 V over 256 units of 1000 ohms and the 10 ohm wire, 256,010 ohms
    assert f"string_ua = {1.4 / 256010 * 1e6:.6g}" in out
    assert "monotonic = 1" in out


def test_main_needs_two_files():
    with pytest.raises(SystemExit, match="usage"):
        ladder_main(["ladder", "dac8.spice"])


# BOTH EXTRACTIONS

def readings(inl, dnl):
    return {"inl_lsb": inl, "dnl_lsb": dnl, "monotonic": 1}


@pytest.mark.parametrize("what", ["inl", "dnl"])
@pytest.mark.parametrize("higher", ["rc", "c"])
@pytest.mark.parametrize("difference, passes", [(0.0499, True), (0.0501, False)])
def test_difference_limit(what, higher, difference, passes):
    given = {"rc": {"inl": 0.02, "dnl": 0.03}, "c": {"inl": 0.02, "dnl": 0.03}}
    given[higher][what] += difference
    figures, faults = extraction_differences(readings(**given["rc"]), readings(**given["c"]))
    assert figures[f"{what}_difference_lsb"] == pytest.approx(difference, abs=1e-12)
    assert figures[f"{what}_{higher}_lsb"] == pytest.approx(given[higher][what])
    other = {"inl": "dnl", "dnl": "inl"}[what]
    assert figures[f"{other}_difference_lsb"] == 0
    if passes:
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"{what.upper()} of the rc extraction")
        assert "not under 0.05 LSB" in faults[0]


def test_difference_of_exactly_the_limit_fails():
    figures, faults = extraction_differences(readings(0.05, 0.0), readings(0.0, 0.05))
    assert figures["inl_difference_lsb"] == figures["dnl_difference_lsb"] == 0.05
    assert [fault[:3] for fault in faults] == ["INL", "DNL"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.02"])
@pytest.mark.parametrize("which", ["rc", "c"])
def test_difference_of_no_number(which, value):
    given = {"rc": readings(0.02, 0.02), "c": readings(0.02, 0.02)}
    given[which]["dnl_lsb"] = value
    with pytest.raises(LadderError, match=f"DNL of the {which} extraction is"):
        extraction_differences(given["rc"], given["c"])


def test_difference_of_a_missing_figure():
    with pytest.raises(LadderError, match="the c extraction gives no inl_lsb"):
        extraction_differences(readings(0.02, 0.02), {"dnl_lsb": 0.02})


def extraction_files(tmp_path, monkeypatch, wire=10):
    fake_ngspice(tmp_path, monkeypatch, output=GOOD_RUN.replace("1.860415880696e+02", "1000"))
    return (dac_netlist(tmp_path / "rc.spice", wire=wire),
            dac_netlist(tmp_path / "c.spice", wire=None), header_file(tmp_path))


def run_extractions(rc, c, header, folder):
    extractions_main(["ladder_extractions", str(rc), str(c), str(header), str(folder)])


def test_extractions_print_both(tmp_path, monkeypatch, capsys):
    rc, c, header = extraction_files(tmp_path, monkeypatch)
    run_extractions(rc, c, header, tmp_path)
    out = capsys.readouterr().out
    printed = {name: float(value) for name, _, value in
               (line.partition(" = ") for line in out.splitlines() if not line.startswith("*"))}
    assert list(printed) == ["inl_rc_lsb", "inl_c_lsb", "dnl_rc_lsb", "dnl_c_lsb",
                             "inl_difference_lsb", "dnl_difference_lsb"]
    # the 10 ohm wire below T101 puts T101 101 - (101,010 / 256,010) x 256 LSB low; T100 is read
    # halfway up the wire, so each step beside it is 1,005 ohms of the 256,010
    assert printed["inl_rc_lsb"] == pytest.approx(101010 / 256010 * 256 - 101, rel=1e-5)
    assert printed["dnl_rc_lsb"] == pytest.approx(1005 * 256 / 256010 - 1, rel=1e-5)
    assert printed["inl_c_lsb"] == pytest.approx(0, abs=1e-9)
    assert printed["dnl_c_lsb"] == pytest.approx(0, abs=1e-9)
    assert printed["inl_difference_lsb"] == pytest.approx(printed["inl_rc_lsb"], abs=1e-9)
    assert printed["dnl_difference_lsb"] == pytest.approx(printed["dnl_rc_lsb"], abs=1e-9)
    assert f"* {UNIT} l=1: 1000 ohm" in out
    assert "* c netlist" in out and ": 257 ladder nodes" in out

    # one unit resistance for both netlists, from the header and not from a run deck
    deck = (tmp_path / "ladder" / "units.sp").read_text()
    assert deck.count(f"xu0 u0 0 0 {UNIT} l=1") == 1 and "xu1" not in deck
    assert deck.startswith("* run at nokit")


def test_extractions_differ_too_much(tmp_path, monkeypatch, capsys):
    rc, c, header = extraction_files(tmp_path, monkeypatch, wire=200)
    with pytest.raises(SystemExit) as raised:
        run_extractions(rc, c, header, tmp_path)
    assert raised.value.code != 0
    message = str(raised.value.code)
    assert "INL of the rc extraction" in message and "DNL of the rc extraction" in message
    assert "not under 0.05 LSB" in message
    # the figures are printed before the verdict
    assert "inl_difference_lsb = " in capsys.readouterr().out


@pytest.mark.parametrize("which", ["rc", "c"])
def test_extractions_missing_netlist(tmp_path, monkeypatch, which):
    files = dict(zip(("rc", "c", "header"), extraction_files(tmp_path, monkeypatch)))
    files[which].unlink()
    with pytest.raises(SystemExit, match=f"{which}.spice: no such netlist"):
        run_extractions(files["rc"], files["c"], files["header"], tmp_path)


def truncated(tmp_path):
    path = dac_netlist(tmp_path / "truncated.spice")
    path.write_text("\n".join(path.read_text().splitlines()[:300]) + "\n")
    return path


@pytest.mark.parametrize("garbled, message", [
    (lambda tmp_path: CASES / "function_unparsable.spice", "unparsable.spice:3: cannot parse"),
    (lambda tmp_path: CASES / "function_noends.spice", "a second .subckt"),
    (lambda tmp_path: CASES / "ladder_four.spice", "row 0 M0 has no switch to vrefl"),
    (truncated, "truncated.spice: .subckt dac8 has no .ends"),
], ids=["unparsable", "two_subckts", "not_a_dac", "truncated"])
@pytest.mark.parametrize("which", ["rc", "c"])
def test_extractions_garbled_netlist(tmp_path, monkeypatch, which, garbled, message):
    files = dict(zip(("rc", "c", "header"), extraction_files(tmp_path, monkeypatch)))
    files[which] = garbled(tmp_path)
    with pytest.raises(SystemExit, match=message):
        run_extractions(files["rc"], files["c"], files["header"], tmp_path)


@pytest.mark.parametrize("rc_wire, c_wire, message", [
    (None, None, "rc.spice: the string is its 257 taps alone.* not an rc extraction"),
    # 257 taps, the piece above the wire and the tap-side pieces of the 574 other switches
    (10, 10, "c.spice: the string has 832 nodes, not its 257 taps alone.* not a c extraction"),
], ids=["c_as_rc", "rc_as_c"])
def test_extractions_swapped(tmp_path, monkeypatch, rc_wire, c_wire, message):
    _, _, header = extraction_files(tmp_path, monkeypatch)
    rc = dac_netlist(tmp_path / "rc.spice", wire=rc_wire)
    c = dac_netlist(tmp_path / "c.spice", wire=c_wire)
    with pytest.raises(SystemExit, match=message):
        run_extractions(rc, c, header, tmp_path)


def test_extractions_missing_header(tmp_path, monkeypatch):
    rc, c, header = extraction_files(tmp_path, monkeypatch)
    header.unlink()
    with pytest.raises(SystemExit, match="header.spice: no such header"):
        run_extractions(rc, c, header, tmp_path)


def test_extractions_garbled_header(tmp_path, monkeypatch):
    rc, c, _ = extraction_files(tmp_path, monkeypatch)
    with pytest.raises(SystemExit, match="is there, and a header holds no cells"):
        run_extractions(rc, c, run_deck(tmp_path), tmp_path)


@pytest.mark.parametrize("argv", [["x"], ["x", "a", "b", "c"], ["x", "a", "", "c", "d"]])
def test_extractions_usage(argv):
    with pytest.raises(SystemExit, match="usage"):
        extractions_main(argv)


def test_compare_extractions_ladders(tmp_path, monkeypatch):
    rc, c, header = extraction_files(tmp_path, monkeypatch)
    figures, faults, ohms, ladders = compare_extractions(rc, c, header, tmp_path / "units")
    assert faults == [] and ohms == {(UNIT, 1): 1000.0}
    assert ladders["c"].nodes == 257 and ladders["c"].core == 0
    assert ladders["rc"].nodes > 257
    assert ladders["rc"].current == pytest.approx(1.4 / 256010, rel=1e-9)
