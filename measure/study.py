import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.dac import code_taps
from measure.rawfile import read
from measure.settling import SettleError, edge_times, settle_time

LSB = 1.4 / 256
EDGE_NS = 1.1
STILL_NS = 20
CORNERS = ["tt", "ss_lv", "ss_hv", "ff_lv", "ff_hv",
           "ss_1v62_85c", "tt_1v62_85c", "ff_1v98_85c", "ss_lv_reslow", "ff_lv_reshigh", "ss_1v98_m40c"]
DC_CODES = [0, 1, 126, 127, 128, 129, 191, 192, 254, 255]


class StudyError(ValueError):
    pass


def read_schedule(path):
    """Steps of the chained transient: (code, length in ns, measured) in order."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no schedule")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if (len(fields) != 3 or not re.fullmatch(r"\d+", fields[0])
                or not re.fullmatch(r"\d+(\.\d+)?", fields[1]) or not re.fullmatch(r"\d", fields[2])):
            raise StudyError(f"{path}:{number}: expected 'code length_ns measured'")
        code, length, measured = int(fields[0]), float(fields[1]), int(fields[2])
        if code > 255 or length <= 0 or measured not in (0, 1):
            raise StudyError(f"{path}:{number}: value out of range")
        steps.append((code, length, measured))
    if not steps or not any(measured for _, _, measured in steps):
        raise StudyError(f"{path}: no measured step")
    return steps


def transitions(raw_path, steps, vdd):
    """Settling of each measured step: from and to codes, ns for REF0 and REF1, and the
    settled outputs' offsets from their taps' ideal voltages in LSB."""
    vectors = read(raw_path, ["time", "v(ref0)", "v(ref1)"] + [f"v(d{index})" for index in range(8)])
    times = vectors["time"]
    results = []
    start = 0.0
    previous = steps[0][0]
    for code, length, measured in steps:
        edge = (start + EDGE_NS) * 1e-9
        stop = (start + length) * 1e-9
        if code != previous:
            _check_edge(vectors, times, edge, previous, code, vdd)
        if measured:
            if times[-1] < stop * (1 - 1e-9):
                raise StudyError(f"{raw_path}: record ends before {stop * 1e9:.1f} ns")
            window = (times >= start * 1e-9) & (times <= stop * (1 + 1e-9))
            row = {"from": previous, "to": code}
            for output, tap in zip(("ref0", "ref1"), code_taps(code)):
                volts = vectors[f"v({output})"][window]
                final = volts[-1]

                # the last sample is only a final value if the output has stopped there
                still = times[window] >= stop - STILL_NS * 1e-9
                if np.max(np.abs(volts[still] - final)) > LSB / 8:
                    raise SettleError(f"{output} is still moving at the end of the step to code {code}")
                row[f"{output}_ns"] = settle_time(times[window], volts, edge, final, LSB / 2) * 1e9
                row[f"{output}_offset_lsb"] = (final - (0.2 + tap * LSB)) / LSB
            results.append(row)
        previous = code
        start += length
    return results


# the code edge is where a changed data bit crosses half VDD
def _check_edge(vectors, times, edge, before, after, vdd):
    changed = [index for index in range(8) if ((before ^ after) >> index) & 1]
    index = changed[0]
    window = (times > edge - 1e-9) & (times < edge + 1e-9)
    if window.sum() < 2:
        raise StudyError(f"too few samples around the edge at {edge * 1e9:.1f} ns")
    crossings = edge_times(times[window], vectors[f"v(d{index})"][window], vdd / 2)
    if np.min(np.abs(np.array(crossings) - edge)) > 0.05e-9:
        raise StudyError(f"d{index} does not cross half VDD at {edge * 1e9:.2f} ns")


def _dc_lines(log_path, codes):
    """REF0, REF1 and their tap nets by code, in V, from a dc deck's echo lines."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise StudyError(f"{log_path}: no dc log")
    pattern = re.compile(r"^code (\d+) ref0 (\S+) ref1 (\S+) even (\S+) odd (\S+)$")
    values = {}
    for line in log_path.read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            reading = tuple(float(value) for value in match.groups()[1:])
        except ValueError as error:
            raise StudyError(f"{log_path}: bad reading for code {code}: {line}") from error
        if not all(math.isfinite(value) for value in reading):
            raise StudyError(f"{log_path}: reading for code {code} is not finite")
        values[code] = reading
    missing = [code for code in codes if code not in values]
    if missing:
        raise StudyError(f"{log_path}: no reading for codes {missing}")
    return values


def dc_readings(log_path, codes=DC_CODES):
    """Error of each output against the tap it selects, in LSB, by code."""
    return {code: {"ref0_lsb": (ref0 - even) / LSB, "ref1_lsb": (ref1 - odd) / LSB}
            for code, (ref0, ref1, even, odd) in _dc_lines(log_path, codes).items()}


def model_errors(log_path, codes=DC_CODES):
    """Error of each output against the ideal voltage of the tap it selects, 0.2 V +
    k x 1.4 V / 256, in LSB, by code: the dc bench's model error on the string's ideal
    ladder, which counts the leakage into the taps as well as into the tree."""
    errors = {}
    for code, (ref0, ref1, _, _) in _dc_lines(log_path, codes).items():
        tap0, tap1 = code_taps(code)
        errors[code] = {"ref0_lsb": (ref0 - (0.2 + tap0 * LSB)) / LSB, "ref1_lsb": (ref1 - (0.2 + tap1 * LSB)) / LSB}
    return errors


def dc_report(folder, corners, codes):
    """Both errors of each code at each corner, and each corner's worst model error."""
    folder = Path(folder)
    lines = ["corner,code,ref0_tap_lsb,ref1_tap_lsb,ref0_model_lsb,ref1_model_lsb"]
    summary = ["corner,model_lsb,code"]
    for corner in corners:
        taps = dc_readings(folder / f"dc_{corner}.log", codes)
        models = model_errors(folder / f"dc_{corner}.log", codes)
        for code in sorted(models):
            lines.append(f"{corner},{code},{taps[code]['ref0_lsb']:.4f},{taps[code]['ref1_lsb']:.4f},"
                         f"{models[code]['ref0_lsb']:.4f},{models[code]['ref1_lsb']:.4f}")
        error, code = max(((value, code) for code, reading in models.items() for value in reading.values()),
                          key=lambda pair: abs(pair[0]))
        summary.append(f"{corner},{error:.4f},{code}")
    return lines + [""] + summary


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise StudyError("nothing to take the worst of")
    return max(values, key=abs)


def echoed(log_path, key):
    """Figures of a 'key name value name value ...' line."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise StudyError(f"{log_path}: no log")
    lines = [line.split() for line in log_path.read_text().splitlines() if line.startswith(key + " ")]
    if len(lines) != 1 or len(lines[0]) % 2 != 1:
        raise StudyError(f"{log_path}: expected one '{key}' line of name value pairs")
    fields = lines[0][1:]
    try:
        figures = {name: float(value) for name, value in zip(fields[::2], fields[1::2])}
    except ValueError as error:
        raise StudyError(f"{log_path}: bad value in the '{key}' line") from error
    if not all(math.isfinite(value) for value in figures.values()):
        raise StudyError(f"{log_path}: a value in the '{key}' line is not finite")
    return figures


def report(folder, corners=CORNERS):
    folder = Path(folder)
    steps = read_schedule(folder / "schedule.txt")
    vdds = corner_supplies(folder)
    lines = ["corner,transition,ref0_ns,ref1_ns,ref0_offset_lsb,ref1_offset_lsb"]
    summary = ["corner,settle_ns,slowest,leak_lsb,leak_code"]
    for corner in corners:
        if corner not in vdds:
            raise StudyError(f"{folder}: no settle deck for corner {corner}")
        rows = transitions(folder / f"settle_{corner}.raw", steps, vdds[corner])
        for row in rows:
            lines.append(f"{corner},{row['from']}-{row['to']},{row['ref0_ns']:.1f},{row['ref1_ns']:.1f},"
                         f"{row['ref0_offset_lsb']:.3f},{row['ref1_offset_lsb']:.3f}")
        slowest = max(rows, key=lambda row: max(row["ref0_ns"], row["ref1_ns"]))
        readings = dc_readings(folder / f"dc_{corner}.log")
        errors = [(value, code) for code, reading in readings.items() for value in reading.values()]
        leak, code = max(errors, key=lambda pair: abs(pair[0]))
        summary.append(f"{corner},{max(slowest['ref0_ns'], slowest['ref1_ns']):.1f},"
                       f"{slowest['from']}-{slowest['to']},{leak:.3f},{code}")
    return lines, summary


# supply of each corner, from the settle deck's .param line
def corner_supplies(folder):
    supplies = {}
    for path in Path(folder).glob("settle_*.sp"):
        match = re.search(r"^\.param vsup=(\d+(\.\d+)?)$", path.read_text(), re.M)
        if not match:
            raise StudyError(f"{path}: no supply")
        supplies[path.stem[len("settle_"):]] = float(match.group(1))
    if not supplies:
        raise StudyError(f"{folder}: no settle deck")
    return supplies


def settle_report(folder, corners):
    folder = Path(folder)
    steps = read_schedule(folder / "schedule.txt")
    vdds = corner_supplies(folder)
    lines = ["corner,transition,ref0_ns,ref1_ns,ref0_offset_lsb,ref1_offset_lsb"]
    for corner in corners:
        if corner not in vdds:
            raise StudyError(f"{folder}: no settle deck for corner {corner}")
        for row in transitions(folder / f"settle_{corner}.raw", steps, vdds[corner]):
            lines.append(f"{corner},{row['from']}-{row['to']},{row['ref0_ns']:.1f},{row['ref1_ns']:.1f},"
                         f"{row['ref0_offset_lsb']:.3f},{row['ref1_offset_lsb']:.3f}")
    return lines


LEAK_TARGET_LSB = 0.1


def ci_check(folder, leak_corner="ff_lv", settle_corner="ss_lv"):
    """The reduced study of CI: the leakage error at ff_lv against the study's target, and
    the settling at ss_lv, printed. Returns the lines and whether the target holds."""
    folder = Path(folder)
    readings = dc_readings(folder / f"dc_{leak_corner}.log")
    leak = worst(value for reading in readings.values() for value in reading.values())
    lines = settle_report(folder, [settle_corner])
    lines.append(f"leak_lsb_{leak_corner} = {leak:.4f} (target {LEAK_TARGET_LSB})")
    return lines, abs(leak) <= LEAK_TARGET_LSB


def main(argv):
    arguments = argv[1:]
    if "--ci" in arguments:
        folders = [argument for argument in arguments if argument != "--ci"]
        if len(folders) != 1:
            raise SystemExit("usage: python3 -m measure.study FOLDER --ci")
        lines, held = ci_check(folders[0])
        print("\n".join(lines))
        if not held:
            raise SystemExit("study: the leakage error is over its target")
        return
    if "--dc" in arguments:
        arguments = [argument for argument in arguments if argument != "--dc"]
        if not arguments:
            raise SystemExit("usage: python3 -m measure.study FOLDER --dc [CORNER ...]")
        codes = DC_CODES
        if os.environ.get("STUDY_DC_CODES"):
            words = os.environ["STUDY_DC_CODES"].split()
            if not all(re.fullmatch(r"[0-9]+", word) and int(word) <= 255 for word in words):
                raise SystemExit(f"study: STUDY_DC_CODES '{os.environ['STUDY_DC_CODES']}' is not a list of codes 0 to 255")
            codes = [int(word) for word in words]
        print("\n".join(dc_report(arguments[0], arguments[1:] or CORNERS, codes)))
        return
    if "--halfunit" in arguments:
        arguments = [argument for argument in arguments if argument != "--halfunit"]
        if not arguments:
            raise SystemExit("usage: python3 -m measure.study FOLDER --halfunit [CORNER ...]")
        print("\n".join(halfunit_report(arguments[0], arguments[1:] or None)))
        return
    settle_only = "--settle" in arguments
    arguments = [argument for argument in arguments if argument != "--settle"]
    if not arguments:
        raise SystemExit("usage: python3 -m measure.study FOLDER [--settle] [CORNER ...]")
    folder, corners = arguments[0], arguments[1:] or CORNERS
    if settle_only:
        print("\n".join(settle_report(folder, corners)))
        return
    lines, summary = report(folder, corners)
    print("\n".join(lines))
    print()
    print("\n".join(summary))
    print()
    print("\n".join(extras(folder)))


# leakage of each off p-switch and the power-up figures
def extras(folder):
    folder = Path(folder)
    lines = ["corner,device,leak_na"]
    pattern = re.compile(r"^leak (\S+) w=(\S+) l=(\S+) (\S+)$")
    for path in sorted(folder.glob("leak_*.log")):
        found = [pattern.match(line) for line in path.read_text().splitlines()]
        found = [match for match in found if match]
        if not found:
            raise StudyError(f"{path}: no leakage line")
        for match in found:
            try:
                current = float(match.group(4))
            except ValueError as error:
                raise StudyError(f"{path}: bad leakage value {match.group(4)}") from error
            lines.append(f"{path.stem[len('leak_'):]},{match.group(1)} w={match.group(2)} l={match.group(3)},"
                         f"{abs(current) * 1e9:.3g}")
    lines.append("")
    lines.append("tap_ff,switch_ohm,floor_settle_ns")
    for path in sorted(folder.glob("floor_*.log")):
        figures = echoed(path, "floor")
        if "settle_ns" not in figures:
            raise StudyError(f"{path}: no settle_ns")
        lines.append(f"{figures['tap_ff']:g},{figures['switch_ohm']:g},{figures['settle_ns']:.1f}")
    lines.append("")
    lines.extend(halfunit_report(folder))
    lines.append("")
    lines.append("corner,vrefh_ua_before,vrefh_ua_peak,vdd_before,vrefh_ua_after")
    for path in sorted(folder.glob("powerup_*.log")):
        figures = echoed(path, "powerup")
        missing = {"vrefh_ua_before", "vrefh_ua_peak", "vdd_before", "vrefh_ua_after"} - set(figures)
        if missing:
            raise StudyError(f"{path}: no {', '.join(sorted(missing))}")
        lines.append(f"{path.stem[len('powerup_'):]},{figures['vrefh_ua_before']:.1f},{figures['vrefh_ua_peak']:.1f},"
                     f"{figures['vdd_before']:.3f},{figures['vrefh_ua_after']:.1f}")
    return lines


# the string's current and half_length_unit's DNL at the unit length of the decks
def halfunit_report(folder, corners=None):
    folder = Path(folder)
    lines = ["corner,unit_um,string_ua,halfunit_dnl_lsb"]
    paths = sorted(folder.glob("halfunit_*.log"))
    if corners is not None:
        paths = [folder / f"halfunit_{corner}.log" for corner in corners]
    if not paths:
        raise StudyError(f"{folder}: no halfunit log")
    for path in paths:
        figures = echoed(path, "halfunit")
        missing = {"unit_um", "string_ua", "dnl_lsb"} - set(figures)
        if missing:
            raise StudyError(f"{path}: no {', '.join(sorted(missing))}")
        lines.append(f"{path.stem[len('halfunit_'):]},{figures['unit_um']:g},{figures['string_ua']:.2f},"
                     f"{figures['dnl_lsb']:.4f}")
    return lines


if __name__ == "__main__":
    main(sys.argv)
