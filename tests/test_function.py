import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.function import Failure, FunctionError, check, components, listing, report

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DAC2 = CASES / "function_dac2.spice"


def run(*arguments):
    # one BLAS thread, because each run imports numpy
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    command = [sys.executable, "-m", "measure.function", *(str(argument) for argument in arguments)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)


# SWITCH-LEVEL WALK OF DAC2

def test_switch_level_dac2_passes():
    result = run(DAC2, "dac2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["function = 4 of 4 codes"]


def test_switch_level_dac2_call():
    assert check(DAC2, "dac2") == (4, 4, [])


def test_switch_level_exchanged_gate_lines_fail():
    result = run(CASES / "function_dac2_swapped.spice", "dac2")
    assert result.returncode != 0
    assert result.stdout.splitlines() == [
        "code 0: REF0 on T0, T2, expected T0",
        "code 1: REF0 on no tap, expected T2",
        "code 2: REF0 on T2, T4, expected T2",
        "code 3: REF0 on no tap, expected T4",
        "function = 0 of 4 codes",
    ]


def test_switch_level_undriven_gate_fails():
    passed, total, failures = check(CASES / "function_dac2_floating.spice", "dac2")
    assert (passed, total) == (0, 4)
    assert failures == [
        Failure(0, "REF1 on T1, expected T1, may reach T3, unknown gates FLOAT"),
        Failure(1, "REF1 on T1, expected T1, may reach T3, unknown gates FLOAT"),
        Failure(2, "REF1 on T3, expected T3, unknown gates FLOAT"),
        Failure(3, "REF1 on T3, expected T3, unknown gates FLOAT"),
    ]


def test_switch_level_wrong_tap_fails():
    result = run(CASES / "function_dac2_wrongtap.spice", "dac2")
    assert result.returncode != 0
    assert result.stdout.splitlines() == [
        "code 2: REF1 on T2, expected T3",
        "code 3: REF1 on T2, expected T3",
        "function = 2 of 4 codes",
    ]


def test_switch_level_fight_fails():
    passed, total, failures = check(CASES / "function_dac2_fight.spice", "dac2")
    assert (passed, total) == (2, 4)
    assert [failure.code for failure in failures] == [1, 3]
    assert all(failure.message.endswith("; fight at ND0") for failure in failures)
    assert "unknown gates ND0" in failures[0].message


def test_switch_level_supply_on_output_fails():
    passed, total, failures = check(CASES / "function_dac2_supply.spice", "dac2")
    assert (passed, total) == (2, 4)
    assert failures == [Failure(2, "REF1 on T3, expected T3, reaches VDD"),
                        Failure(3, "REF1 on T3, expected T3, reaches VDD")]


def test_switch_level_supplies_joined_fail():
    passed, total, failures = check(CASES / "function_tops.spice", "bridge")
    assert (passed, total) == (0, 4)
    assert [failure.message.endswith("; fight between VDD, VSS") for failure in failures] == [
        False, True, False, True]


def test_switch_level_no_decoder_fails():
    result = run(CASES / "function_tops.spice", "nodecoder")
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[0] == "code 0: REF0 on no tap, expected T0; REF1 on no tap, expected T1"
    assert lines[-1] == "function = 0 of 4 codes"


@pytest.mark.parametrize("name", ["function_dac2_twofaults.spice", "function_dac2_twofaults_reversed.spice"])
def test_switch_level_two_faults_in_either_order(name):
    result = run(CASES / name, "dac2")
    assert result.returncode != 0
    assert result.stdout.splitlines() == [
        "code 0: REF0 on T1, expected T0",
        "code 3: REF0 on T3, expected T4",
        "function = 2 of 4 codes",
    ]


# PASS LIMIT

def test_switch_level_settles_at_the_pass_limit():
    assert check(DAC2, "dac2", passes=2) == (4, 4, [])


def test_switch_level_one_pass_short_of_settling_fails():
    with pytest.raises(FunctionError, match="code 0 does not settle in 1 passes"):
        check(DAC2, "dac2", passes=1)


# REPORT

def failing(codes):
    return [Failure(code, f"REF0 on no tap, expected T{code}") for code in codes]


def test_report_twenty_failures():
    lines = report(0, 32, failing(range(20)))
    assert len(lines) == 21
    assert lines[-1] == "function = 0 of 32 codes"


def test_report_one_past_twenty_failures():
    lines = report(0, 32, failing(range(21)))
    assert lines[19] == "code 19: REF0 on no tap, expected T19"
    assert lines[20:] == ["and 1 more failing codes", "function = 0 of 32 codes"]


@pytest.mark.parametrize("codes", [[4, 30], [30, 4]])
def test_report_in_code_order(codes):
    assert report(30, 32, failing(codes)) == [
        "code 4: REF0 on no tap, expected T4",
        "code 30: REF0 on no tap, expected T30",
        "function = 30 of 32 codes",
    ]


def test_report_keeps_the_lowest_codes():
    lines = report(0, 32, failing(range(31, -1, -1)))
    assert lines[0] == "code 0: REF0 on no tap, expected T0"
    assert lines[19] == "code 19: REF0 on no tap, expected T19"


def test_listing_six_names():
    assert listing(["A", "B", "C", "D", "E", "F"]) == "A, B, C, D, E, F"


def test_listing_one_past_six_names():
    assert listing(["A", "B", "C", "D", "E", "F", "G"]) == "A, B, C, D, E, F and 1 more"


@pytest.mark.parametrize("edges", [([0, 2, 3], [1, 1, 4]), ([4, 1, 1], [3, 2, 0])])
def test_components_in_either_edge_order(edges):
    a, b = (np.array(ends) for ends in edges)
    assert list(components(6, a, b)) == [0, 0, 0, 3, 3, 5]


# MALFORMED NETLISTS

@pytest.mark.parametrize("name, top, message", [
    ("function_absent.spice", "dac2", "function_absent.spice: no such netlist"),
    ("function_noends.spice", "top", "function_noends.spice:5: .subckt top has no .ends"),
    ("function_endsname.spice", "top", "function_endsname.spice:3: .ends does not close .subckt top"),
    ("function_kitmodel.spice", "top", "function_kitmodel.spice:3: kit model sky130_fd_pr__cap_mim_m3_1"),
    ("function_unknown.spice", "top", "function_unknown.spice:3: nfet_01v8 is neither a subcircuit"),
    ("function_count.spice", "top", "function_count.spice:7: XINV0 gives 5 nets to inv, which has 4"),
    ("function_fetcount.spice", "top", "function_fetcount.spice:3: XN0 gives 3 nets"),
    ("function_recursive.spice", "top", "function_recursive.spice:6: half contains itself"),
    ("function_unparsable.spice", "top", "function_unparsable.spice:3: cannot parse 'M0 REF0"),
    ("function_twice.spice", "top", "function_twice.spice:4: instance XN0 appears twice"),
    ("function_dac2.spice", "dac3", "function_dac2.spice: no .subckt dac3"),
    ("function_tops.spice", "noref1", "function_tops.spice:59: .subckt noref1 has no port REF1"),
    ("function_tops.spice", "nodata", "function_tops.spice:65: .subckt nodata has no data port D0"),
    ("function_tops.spice", "gap", "has data ports D0, D2, not D0 to D1"),
    ("function_tops.spice", "string3", "the string has 3 units from VREFL to VREFH, and 4 are needed"),
    ("function_tops.spice", "string5", "the string has 5 units from VREFL to VREFH, and 4 are needed"),
    ("function_tops.spice", "offchain", "function_tops.spice:20: XR4 is off the string"),
    ("function_tops.spice", "branch", "the string branches at T2 (XR1, XR2, XR4)"),
    ("function_tops.spice", "shorted", "function_tops.spice:36: XR4 is off the string"),
    ("function_tops.spice", "broken", "the string from VREFL stops at T2, short of VREFH"),
    ("function_tops.spice", "past", "the string continues past VREFH"),
])
def test_switch_level_malformed_netlist_fails(name, top, message):
    result = run(CASES / name, top)
    assert result.returncode != 0
    assert message in result.stderr
    assert "function =" not in result.stdout
    with pytest.raises(FunctionError, match="^" + str(CASES / name).replace(".", r"\.")):
        check(CASES / name, top)


def test_switch_level_without_top_fails():
    result = run(DAC2)
    assert result.returncode != 0
    assert "usage" in result.stderr
