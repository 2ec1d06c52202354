import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import study
from measure.dac import code_taps
from measure.rawfile import RawError
from measure.settling import SettleError
from measure.study import (StudyError, corner_supplies, dc_readings, dc_report, echoed, model_errors,
                           read_schedule, transitions, worst)
from raw_cases import write_raw

CASES = Path(__file__).parent / "cases"
LSB = 1.4 / 256
BAND = LSB / 2
NS = 1e-9
DT = 0.02 * NS
VDD = 1.8


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# SCHEDULE

def test_schedule():
    steps = read_schedule(CASES / "study_schedule.txt")
    assert steps == [(0, 10.0, 0), (255, 40.0, 1), (101, 40.5, 1)]


SCHEDULE = (CASES / "study_schedule.txt").read_text()


@pytest.mark.parametrize("text", [
    SCHEDULE.replace("255 40 1", "255 40"),
    SCHEDULE.replace("255 40 1", "255 forty 1"),
    SCHEDULE.replace("255 40 1", "255 -40 1"),
    SCHEDULE.replace("255 40 1", "255 0 1"),
    SCHEDULE.replace("255 40 1", "256 40 1"),
    SCHEDULE.replace("255 40 1", "255 40 2"),
    SCHEDULE.replace(" 1\n", " 0\n"),
    "# code length_ns measured\n\n",
], ids=["two_fields", "word", "negative_length", "zero_length", "code_256", "measured_2",
        "none_measured", "no_steps"])
def test_schedule_garbled(tmp_path, text):
    with pytest.raises(StudyError):
        read_schedule(write(tmp_path, "schedule.txt", text))


def test_schedule_fractional_code(tmp_path):
    with pytest.raises(StudyError):
        read_schedule(write(tmp_path, "schedule.txt", SCHEDULE.replace("101 40.5 1", "101.5 40.5 1")))


def test_schedule_missing(tmp_path):
    with pytest.raises(StudyError):
        read_schedule(tmp_path / "schedule.txt")


# TRANSITIONS

STEPS = [(0, 10.0, 0), (255, 40.0, 1), (101, 40.0, 1)]
TAUS = {"ref0": 1 * NS, "ref1": 2 * NS}
OUTPUTS = ("ref0", "ref1")


def waveforms(steps, offsets=None, shifts=None, slow=None, stop=None):
    """Vectors of a chained transient, and each step's exact settle time by (step, output).

    Each REF goes from where it had got to towards its new tap, plus offsets[(step, output)]
    in LSB, with one pole of TAUS[output] or slow[(step, output)] from the code edge. The
    data bits ramp over 0.2 ns centred on the edge, moved by shifts[step] ns.
    """
    offsets, shifts, slow = offsets or {}, shifts or {}, slow or {}
    starts = np.cumsum([0.0] + [length for _, length, _ in steps])
    times = np.arange(round((stop or starts[-1]) * NS / DT) + 1) * DT
    edges = [(start + study.EDGE_NS) * NS for start in starts[:-1]]
    vectors = {"time": times}
    exact = {}
    for position, output in enumerate(OUTPUTS):
        targets = [0.2 + (code_taps(code)[position] + offsets.get((index, output), 0.0)) * LSB
                   for index, (code, _, _) in enumerate(steps)]
        volts = np.full(times.shape, targets[0])
        level = targets[0]
        for index in range(1, len(steps)):
            tau = slow.get((index, output), TAUS[output])
            span = times >= edges[index]
            since = times[span] - edges[index]
            volts[span] = targets[index] + (level - targets[index]) * np.exp(-since / tau)
            exact[(index, output)] = tau * math.log(abs(level - targets[index]) / BAND)
            if index + 1 < len(steps):
                gone = (edges[index + 1] - edges[index]) / tau
                level = targets[index] + (level - targets[index]) * math.exp(-gone)
        vectors[f"v({output})"] = volts
    for bit in range(8):
        level = (steps[0][0] >> bit) & 1
        corners, values = [0.0], [level * VDD]
        for index in range(1, len(steps)):
            new = (steps[index][0] >> bit) & 1
            if new != level:
                centre = edges[index] + shifts.get(index, 0.0) * NS
                corners += [centre - 0.1 * NS, centre + 0.1 * NS]
                values += [level * VDD, new * VDD]
                level = new
        vectors[f"v(d{bit})"] = np.interp(times, corners, values)
    return vectors, exact


def write_settle_raw(path, vectors):
    return write_raw(path, "Transient Analysis", vectors, title="* dac8 study: settling at tt")


def raw(tmp_path, **changes):
    vectors, exact = waveforms(STEPS, **changes)
    return write_settle_raw(tmp_path / "settle_tt.raw", vectors), exact


# REF0 settles in 1 ns * ln(512) = 6.24 ns from 0 to 255, REF1 in 2 ns * ln(508) = 12.46 ns.
def test_transitions_settle(tmp_path):
    path, exact = raw(tmp_path)
    rows = transitions(path, STEPS, VDD)
    assert [(row["from"], row["to"]) for row in rows] == [(0, 255), (255, 101)]
    for index, row in enumerate(rows, 1):
        for output in OUTPUTS:
            assert row[f"{output}_ns"] == pytest.approx(exact[(index, output)] / NS, abs=DT / NS)
            assert row[f"{output}_offset_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert rows[0]["ref0_ns"] == pytest.approx(6.24, abs=0.01)
    assert rows[0]["ref1_ns"] == pytest.approx(12.46, abs=0.01)


@pytest.mark.parametrize("output, lsb", [("ref0", 0.3), ("ref1", -0.3)])
def test_transitions_offset(tmp_path, output, lsb):
    path, _ = raw(tmp_path, offsets={(2, output): lsb})
    rows = transitions(path, STEPS, VDD)
    other = "ref1" if output == "ref0" else "ref0"
    assert rows[1][f"{output}_offset_lsb"] == pytest.approx(lsb, abs=1e-6)
    assert rows[1][f"{other}_offset_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert rows[0][f"{output}_offset_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("name", ["v(ref1)", "v(d7)"])
def test_transitions_missing_vector(tmp_path, name):
    vectors, _ = waveforms(STEPS)
    del vectors[name]
    with pytest.raises(RawError, match=rf"no vector {re.escape(name)}"):
        transitions(write_settle_raw(tmp_path / "settle_tt.raw", vectors), STEPS, VDD)


def test_transitions_record_ends_early(tmp_path):
    path, _ = raw(tmp_path, stop=70.0)
    with pytest.raises(StudyError, match="record ends"):
        transitions(path, STEPS, VDD)


# The edge is allowed 0.05 ns off the schedule.
@pytest.mark.parametrize("shift", [0.5, -0.5, 0.06, -0.06])
def test_transitions_data_edge_off(tmp_path, shift):
    path, _ = raw(tmp_path, shifts={2: shift})
    with pytest.raises(StudyError, match="does not cross"):
        transitions(path, STEPS, VDD)


@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_transitions_data_edge_inside(tmp_path, shift):
    path, _ = raw(tmp_path, shifts={2: shift})
    assert len(transitions(path, STEPS, VDD)) == 2


# REF0 is still 58 LSB short and moving 1.5 LSB a ns when the window closes.
def test_transitions_still_moving(tmp_path):
    path, _ = raw(tmp_path, slow={(2, "ref0"): 40 * NS})
    with pytest.raises(SettleError):
        transitions(path, STEPS, VDD)


def test_transitions_missing_raw(tmp_path):
    with pytest.raises(RawError):
        transitions(tmp_path / "settle_tt.raw", STEPS, VDD)


# DC READINGS

ERRORS_MV = {0: (0.1, -0.05), 1: (-0.2, 0.15), 126: (1.1, -0.9), 127: (2.2, -1.3), 128: (-1.7, 0.6),
             129: (0.4, 1.9), 191: (-0.3, -0.8), 192: (0.7, 0.2), 254: (-0.6, 1.2), 255: (0.25, -0.35)}
DC_LOG = (CASES / "study_dc.txt").read_text()


# Code 127: REF0 0.9022 V against T128 0.9 V is 2.2 mV, 2.2 / 5.46875 = 0.40229 LSB.
def test_dc_readings():
    readings = dc_readings(CASES / "study_dc.txt")
    assert sorted(readings) == study.DC_CODES
    assert readings[127]["ref0_lsb"] == pytest.approx(0.40229, abs=1e-5)
    for code, (ref0, ref1) in ERRORS_MV.items():
        assert readings[code]["ref0_lsb"] == pytest.approx(ref0 * 1e-3 / LSB, abs=5e-4)
        assert readings[code]["ref1_lsb"] == pytest.approx(ref1 * 1e-3 / LSB, abs=5e-4)


@pytest.mark.parametrize("text", [
    DC_LOG.replace("code 191 ref0 1.2497 ref1 1.24373 even 1.25 odd 1.24453\n", ""),
    DC_LOG.replace("ref1 0.906069", "ref1 0.9O6069"),
    DC_LOG.replace("ref1 0.906069", "ref1 nan"),
    DC_LOG.replace("even 1.25 odd 1.24453", "even nan odd 1.24453"),
], ids=["missing_code", "garbled_number", "nan_output", "nan_tap"])
def test_dc_readings_garbled(tmp_path, text):
    with pytest.raises(StudyError):
        dc_readings(write(tmp_path, "dc_tt.log", text))


def test_dc_readings_missing(tmp_path):
    with pytest.raises(StudyError):
        dc_readings(tmp_path / "dc_tt.log")


# MODEL ERRORS: against the ideal tap, 0.2 V + k x 1.4 V / 256

def test_model_errors_against_the_ideal_tap(tmp_path):
    errors = model_errors(CASES / "study_dc.txt")
    assert errors[127]["ref0_lsb"] == pytest.approx(0.40229, abs=1e-5)
    # T41 is 0.42421875 V; its net 1 mV high and REF1 on it: no error against the net, 1 mV
    # (0.18286 LSB) against the ideal tap. REF0 0.2 mV under T40 (0.41875 V): -0.03657 LSB.
    log = write(tmp_path, "dc_tt.log", "code 40 ref0 0.41855 ref1 0.42521875 even 0.41875 odd 0.42521875\n")
    errors = model_errors(log, codes=[40])
    assert errors[40]["ref1_lsb"] == pytest.approx(0.18286, abs=1e-5)
    assert errors[40]["ref0_lsb"] == pytest.approx(-0.03657, abs=1e-5)
    assert dc_readings(log, codes=[40])[40]["ref1_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (0.3, -0.4, "-0.4000,41"), (-0.4, 0.3, "-0.4000,40"), (0.4, -0.3, "0.4000,40"), (-0.3, 0.4, "0.4000,41")])
def test_dc_report_picks_the_worst_model_error(tmp_path, first, second, expected):
    # REF0 of code 40 off T40 by first, REF1 of code 41 off T41 by second, in LSB
    lines = []
    for code, error in ((40, first), (41, second)):
        tap0, tap1 = code_taps(code)
        ideal0, ideal1 = 0.2 + tap0 * LSB, 0.2 + tap1 * LSB
        ref0 = ideal0 + (error * LSB if code == 40 else 0)
        ref1 = ideal1 + (error * LSB if code == 41 else 0)
        lines.append(f"code {code} ref0 {ref0:.9f} ref1 {ref1:.9f} even {ideal0:.9f} odd {ideal1:.9f}")
    write(tmp_path, "dc_ff_lv.log", "\n".join(lines) + "\n")
    report = dc_report(tmp_path, ["ff_lv"], [40, 41])
    assert report[-1] == f"ff_lv,{expected}"


def test_dc_report_lacks_a_corner(tmp_path):
    write(tmp_path, "dc_ff_lv.log", DC_LOG)
    with pytest.raises(StudyError):
        dc_report(tmp_path, ["ff_lv", "ff_lv_reshigh"], study.DC_CODES)


@pytest.mark.parametrize("text", [
    DC_LOG.replace("code 191 ref0 1.2497 ref1 1.24373 even 1.25 odd 1.24453\n", ""),
    DC_LOG.replace("ref1 0.906069", "ref1 0.9O6069"),
    DC_LOG.replace("ref1 0.906069", "ref1 inf"),
], ids=["missing_code", "garbled_number", "infinite_output"])
def test_model_errors_garbled(tmp_path, text):
    with pytest.raises(StudyError):
        model_errors(write(tmp_path, "dc_tt.log", text))


# WORST

@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.4], -0.4),
    ([-0.4, 0.3], -0.4),
    ([0.4, -0.3], 0.4),
    ([-0.3, 0.4], 0.4),
])
def test_worst(values, expected):
    assert worst(values) == expected


def test_worst_empty():
    with pytest.raises(StudyError):
        worst([])


# ECHOED FIGURES

POWERUP = ("\nCircuit: * dac8 study: VREFH before VDD at tt\n\nNo. of Data Rows : 806\n{}\n"
           "Note: Simulation executed from .control section \n")


def test_echoed(tmp_path):
    path = write(tmp_path, "powerup_tt.log", POWERUP.format("powerup a 1 b 2"))
    assert echoed(path, "powerup") == {"a": 1.0, "b": 2.0}


# ngspice echoes nothing for a measure that failed, which leaves an odd count.
@pytest.mark.parametrize("line", [
    "vrefh a 1 b 2",
    "powerup a 1 b 2\npowerup a 1 b 2",
    "powerup a 1 b",
    "powerup a  b 2",
    "powerup a 1 b 2x",
], ids=["no_line", "two_lines", "odd_fields", "failed_measure", "not_a_number"])
def test_echoed_garbled(tmp_path, line):
    with pytest.raises(StudyError):
        echoed(write(tmp_path, "powerup_tt.log", POWERUP.format(line)), "powerup")


def test_echoed_nan(tmp_path):
    path = write(tmp_path, "powerup_tt.log", POWERUP.format("powerup a nan b 2"))
    with pytest.raises(StudyError):
        echoed(path, "powerup")


def test_echoed_missing(tmp_path):
    with pytest.raises(StudyError):
        echoed(tmp_path / "powerup_tt.log", "powerup")


# CORNER SUPPLIES

def deck(vdd):
    return f"* dac8 study: settling\n.lib corners.lib tt\n.param vsup={vdd}\n.temp 85\n\nvdd vdd 0 {{vsup}}\n"


def test_corner_supplies(tmp_path):
    write(tmp_path, "settle_ss_1v62_85c.sp", deck("1.62"))
    write(tmp_path, "settle_tt.sp", deck("1.8"))
    write(tmp_path, "dc_tt.sp", deck("1.98"))
    assert corner_supplies(tmp_path) == {"ss_1v62_85c": 1.62, "tt": 1.8}


def test_corner_supplies_no_line(tmp_path):
    write(tmp_path, "settle_tt.sp", deck("1.8"))
    write(tmp_path, "settle_ss_lv.sp", deck("1.62").replace(".param vsup=1.62\n", ""))
    with pytest.raises(StudyError):
        corner_supplies(tmp_path)


def test_corner_supplies_garbled(tmp_path):
    write(tmp_path, "settle_tt.sp", deck("1.62V"))
    with pytest.raises(StudyError):
        corner_supplies(tmp_path)


def test_corner_supplies_no_deck(tmp_path):
    with pytest.raises(StudyError):
        corner_supplies(tmp_path / "absent")


# LEAKAGE AND POWER-UP

def write_extras(folder, leak, powerup):
    (folder / "leak_ff_lv.log").write_text(leak)
    (folder / "powerup_tt.log").write_text(powerup)
    (folder / "halfunit_ff_hv.log").write_text("halfunit unit_um 2 string_ua 34.81 dnl_lsb -0.2983\n")
    return folder


LEAK_LOG = "Circuit: * off p-switch\nleak array w=6.0 l=0.35 -3.53329E-07\nleak root w=30.0 l=1.0 -1.41169E-08\n"
POWERUP_LOG = "noise\npowerup vrefh_ua_before 41.5 vrefh_ua_peak 60.25 vdd_before 0.93 vrefh_ua_after 28.8\n"


def test_extras(tmp_path):
    lines = study.extras(write_extras(tmp_path, LEAK_LOG, POWERUP_LOG))
    assert "ff_lv,array w=6.0 l=0.35,353" in lines
    assert "ff_lv,root w=30.0 l=1.0,14.1" in lines
    assert "tt,41.5,60.2,0.930,28.8" in lines or "tt,41.5,60.3,0.930,28.8" in lines


@pytest.mark.parametrize("leak, powerup", [
    ("Circuit: * off p-switch\n", POWERUP_LOG),
    ("leak array w=6.0 l=0.35 -3.5E-07x\n", POWERUP_LOG),
    (LEAK_LOG, "powerup vrefh_ua_before nan vrefh_ua_peak 1 vdd_before 0.9 vrefh_ua_after 1\n"),
    (LEAK_LOG, "powerup vrefh_ua_before  vrefh_ua_peak 1 vdd_before 0.9 vrefh_ua_after 1\n"),
    (LEAK_LOG, "powerup vrefh_ua_before 1 vdd_before 0.9 vrefh_ua_after 1\n"),
], ids=["no_leak_line", "garbled_leak", "nan_powerup", "failed_measure", "missing_peak"])
def test_extras_garbled(tmp_path, leak, powerup):
    with pytest.raises(StudyError):
        study.extras(write_extras(tmp_path, leak, powerup))


def test_extras_floor(tmp_path):
    write_extras(tmp_path, LEAK_LOG, POWERUP_LOG)
    (tmp_path / "floor_4f_100.log").write_text("floor tap_ff 4 switch_ohm 100 settle_ns 127.1 final 0.9\n")
    assert "4,100,127.1" in study.extras(tmp_path)
    (tmp_path / "floor_4f_100.log").write_text("floor tap_ff 4 switch_ohm 100 settle_ns  final 0.9\n")
    with pytest.raises(StudyError):
        study.extras(tmp_path)


# CI CHECK

@pytest.mark.parametrize("error_mv, held", [(0.54, True), (0.55, False), (-0.55, False), (-0.54, True)])
def test_ci_leak_target(tmp_path, monkeypatch, error_mv, held):
    lines = []
    for code in study.DC_CODES:
        even, odd = code_taps(code)
        ref0 = 0.2 + even * LSB + (error_mv * 1e-3 if code == 255 else 0)
        ref1 = 0.2 + odd * LSB
        lines.append(f"code {code} ref0 {ref0:.7f} ref1 {ref1:.7f} even {0.2 + even * LSB:.7f} odd {0.2 + odd * LSB:.7f}")
    (tmp_path / "dc_ff_lv.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(study, "settle_report", lambda folder, corners: ["corner,transition"])
    result, ok = study.ci_check(tmp_path)
    assert ok is held
    assert result[-1].startswith(f"leak_lsb_ff_lv = {error_mv * 1e-3 / LSB:.4f}")


def test_ci_needs_dc_log(tmp_path):
    with pytest.raises(StudyError):
        study.ci_check(tmp_path)


@pytest.mark.parametrize("order", [["--ci", "FOLDER"], ["FOLDER", "--ci"]])
def test_main_ci_either_order(tmp_path, monkeypatch, capsys, order):
    calls = []
    monkeypatch.setattr(study, "ci_check", lambda folder: (calls.append(folder) or (["leak_lsb_ff_lv = 0.0100"], True)))
    study.main(["study"] + [str(tmp_path) if word == "FOLDER" else word for word in order])
    assert calls == [str(tmp_path)]
    assert "leak_lsb_ff_lv" in capsys.readouterr().out


def test_main_ci_over_target(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ci_check", lambda folder: (["leak_lsb_ff_lv = 0.1006"], False))
    with pytest.raises(SystemExit):
        study.main(["study", str(tmp_path), "--ci"])


def test_report_unknown_corner(tmp_path):
    (tmp_path / "schedule.txt").write_text("0 500 0\n128 500 1\n")
    (tmp_path / "settle_tt.sp").write_text(".param vsup=1.8\n")
    with pytest.raises(StudyError):
        study.report(tmp_path, ["nokit_corner"])


# an output that drifts by delta over the last 20 ns of the step to 101
@pytest.mark.parametrize("fraction, moving", [(0.99, False), (1.01, True)])
def test_transitions_still_limit(tmp_path, fraction, moving):
    vectors, _ = waveforms(STEPS)
    times = vectors["time"]
    delta = fraction * LSB / 8
    tail = (times >= 70 * NS) & (times <= 90 * NS)
    vectors["v(ref0)"] = vectors["v(ref0)"].copy()
    vectors["v(ref0)"][tail] -= delta * (90 * NS - times[tail]) / (20 * NS)
    path = write_settle_raw(tmp_path / "settle_tt.raw", vectors)
    if moving:
        with pytest.raises(SettleError, match="still moving"):
            transitions(path, STEPS, VDD)
    else:
        assert len(transitions(path, STEPS, VDD)) == 2


# HALF-LENGTH UNIT AND STRING CURRENT

HALFUNIT = "\nCircuit: * dac8 study\n\n{}\nNote: Simulation executed from .control section \n"


def test_halfunit_report(tmp_path):
    write(tmp_path, "halfunit_ff_hv.log", HALFUNIT.format("halfunit unit_um 1.5 string_ua 40.931 dnl_lsb -0.263015"))
    write(tmp_path, "halfunit_ss_lv.log", HALFUNIT.format("halfunit unit_um 1.5 string_ua 31.2104 dnl_lsb -0.266862"))
    assert study.halfunit_report(tmp_path) == [
        "corner,unit_um,string_ua,halfunit_dnl_lsb", "ff_hv,1.5,40.93,-0.2630", "ss_lv,1.5,31.21,-0.2669"]


@pytest.mark.parametrize("line", [
    "halfunit unit_um 1.5 string_ua 40.931",
    "halfunit unit_um 1.5 string_ua 40.931 dnl_lsb nan",
    "halfunit unit_um 1.5 string_ua 4O.931 dnl_lsb -0.26",
    "",
], ids=["no_dnl", "nan", "garbled", "no_line"])
def test_halfunit_report_garbled(tmp_path, line):
    write(tmp_path, "halfunit_ff_hv.log", HALFUNIT.format(line))
    with pytest.raises(StudyError):
        study.halfunit_report(tmp_path)


def test_halfunit_report_missing_corner(tmp_path):
    write(tmp_path, "halfunit_ff_hv.log", HALFUNIT.format("halfunit unit_um 2 string_ua 34.8 dnl_lsb -0.298"))
    with pytest.raises(StudyError):
        study.halfunit_report(tmp_path, ["ff_hv", "ss_lv"])


def test_halfunit_report_no_logs(tmp_path):
    # a folder whose halfunit decks did not run is no report
    with pytest.raises(StudyError, match="no halfunit log"):
        study.halfunit_report(tmp_path)


def test_extras_without_halfunit_fails(tmp_path):
    write_extras(tmp_path, LEAK_LOG, POWERUP_LOG)
    (tmp_path / "halfunit_ff_hv.log").unlink()
    with pytest.raises(StudyError, match="no halfunit log"):
        study.extras(tmp_path)


@pytest.mark.parametrize("codes", ["0 1 x", "0 256", "-1 3", "0x10"], ids=["word", "past_255", "negative", "hex"])
def test_main_dc_refuses_garbled_codes(tmp_path, monkeypatch, codes):
    monkeypatch.setenv("STUDY_DC_CODES", codes)
    with pytest.raises(SystemExit, match="not a list of codes"):
        study.main(["study", str(tmp_path), "--dc", "ff_lv"])


def test_main_dc_takes_the_last_code(tmp_path, monkeypatch, capsys):
    # 255 is a code; the deck's log then lacks it, which fails as a missing reading
    monkeypatch.setenv("STUDY_DC_CODES", "255")
    (tmp_path / "dc_ff_lv.log").write_text("code 254 ref0 1.58 ref1 1.58 even 1.58 odd 1.58\n")
    with pytest.raises(StudyError, match="no reading for codes"):
        study.main(["study", str(tmp_path), "--dc", "ff_lv"])

