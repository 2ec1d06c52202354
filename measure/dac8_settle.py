import csv
import os
import sys
from pathlib import Path

import numpy as np

from measure.dac import code_taps
from measure.rawfile import RawError, read
from measure.settling import SettleError, edge_times, settle_window
from measure.study import StudyError, read_schedule

LSB = 1.4 / 256
BAND = LSB / 2
TAIL_NS = 20
TAP_LSB = 2
EDGE_DELAY_NS = 1.0
EDGE_NS = 0.2
LOCKED = ["tt", "ss_lv", "ss_hv", "ff_lv", "ff_hv"]
VECTORS = ["time", "v(ref0)", "v(ref1)"] + [f"v(d{bit})" for bit in range(8)]


class Dac8SettleError(ValueError):
    pass


# Settling runs from the code edge (a changed data bit at half VDD) until a REF output last
# leaves 0.5 LSB around its final value. A step whose output ends its hold outside its band,
# or whose tail does not decay, gives the hold as a lower bound, so that the settling row
# fails and the run stands.
def steps(raw_path, schedule, vdd):
    """Each measured step of the chain: from, to, hold_ns and, for REF0 and REF1, the
    settling in ns (None for a lower bound) and the final value."""
    vectors = read(raw_path, VECTORS)
    times = vectors["time"]
    rows = []
    start = 0.0
    previous = schedule[0][0]
    for code, length, measured in schedule:
        edge = (start + EDGE_DELAY_NS + EDGE_NS / 2) * 1e-9
        stop = (start + length) * 1e-9
        if times[-1] < stop * (1 - 1e-9):
            raise Dac8SettleError(f"{raw_path}: the record ends before {stop * 1e9:.1f} ns")
        if code != previous:
            _check_edge(vectors, times, edge, previous, code, vdd)
        if measured:
            row = {"from": previous, "to": code, "hold_ns": length}
            for output, tap in zip(("ref0", "ref1"), code_taps(code)):
                seconds, final = settle_window(times, vectors[f"v({output})"], edge,
                                               min(stop, times[-1]), BAND, TAIL_NS * 1e-9)
                # an output that settles away from its tap is not connected to it
                off = (final - (0.2 + tap * LSB)) / LSB
                if seconds is not None and abs(off) > TAP_LSB:
                    raise Dac8SettleError(f"{output.upper()} settles {off:+.2f} LSB from tap {tap} "
                                          f"at code {code}, over {TAP_LSB:g} LSB")
                row[f"{output}_ns"] = None if seconds is None else seconds * 1e9
                row[f"{output}_final"] = final
            rows.append(row)
        previous = code
        start += length
    if abs(times[-1] - start * 1e-9) > 1e-12 + 1e-9 * start * 1e-9:
        raise Dac8SettleError(f"{raw_path}: the record ends at {times[-1] * 1e9:.3f} ns, "
                              f"the schedule at {start:.3f} ns")
    return rows


# the code edge is where the lowest changed data bit crosses half VDD
def _check_edge(vectors, times, edge, before, after, vdd):
    changed = [bit for bit in range(8) if ((before ^ after) >> bit) & 1]
    window = (times > edge - 1e-9) & (times < edge + 1e-9)
    if window.sum() < 2:
        raise Dac8SettleError(f"too few samples around the edge at {edge * 1e9:.1f} ns")
    for bit in changed:
        crossings = edge_times(times[window], vectors[f"v(d{bit})"][window], vdd / 2)
        if np.min(np.abs(np.array(crossings) - edge)) > 0.05e-9:
            raise Dac8SettleError(f"d{bit} does not cross half VDD at {edge * 1e9:.2f} ns")


def figure(row, output):
    """ns of one output of a step, the hold for a lower bound."""
    value = row[f"{output}_ns"]
    return row["hold_ns"] if value is None else value


def slowest(rows):
    """The step and output with the longest settling; a lower bound counts as its hold."""
    if not rows:
        raise Dac8SettleError("no measured step")
    best = None
    for row in rows:
        for output in ("ref0", "ref1"):
            value = figure(row, output)
            if best is None or value > best[0]:
                best = (value, row, output)
    return best


def write_steps(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["from", "to", "hold_ns", "ref0_ns", "ref1_ns", "ref0_final", "ref1_final"])
        for row in rows:
            writer.writerow([row["from"], row["to"], f"{row['hold_ns']:g}",
                             "bound" if row["ref0_ns"] is None else f"{row['ref0_ns']:.2f}",
                             "bound" if row["ref1_ns"] is None else f"{row['ref1_ns']:.2f}",
                             f"{row['ref0_final']:.6f}", f"{row['ref1_final']:.6f}"])


def read_steps(path):
    path = Path(path)
    if not path.is_file():
        raise Dac8SettleError(f"{path}: no steps file")
    rows = []
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                row = {"from": int(record["from"]), "to": int(record["to"]),
                       "hold_ns": float(record["hold_ns"])}
                for output in ("ref0", "ref1"):
                    text = record[f"{output}_ns"]
                    row[f"{output}_ns"] = None if text == "bound" else float(text)
                    row[f"{output}_final"] = float(record[f"{output}_final"])
            except (KeyError, TypeError, ValueError) as error:
                raise Dac8SettleError(f"{path}:{number}: not a step row ({error})") from error
            if not all(np.isfinite(value) for value in row.values() if value is not None):
                raise Dac8SettleError(f"{path}:{number}: a value is not finite")
            rows.append(row)
    if not rows:
        raise Dac8SettleError(f"{path}: no step")
    return rows


def post(schedule_path):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise Dac8SettleError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = steps(folder / "settle.raw", read_schedule(schedule_path), vdd)
    write_steps(folder / "steps.csv", rows)
    for row in rows:
        words = [f"step {row['from']} to {row['to']}:"]
        for output in ("ref0", "ref1"):
            value = row[f"{output}_ns"]
            words.append(f"{output.upper()} " + (f"over {row['hold_ns']:g} ns (lower bound)"
                                                 if value is None else f"{value:.1f} ns"))
        print(" ".join(words))
    value, row, output = slowest(rows)
    print(f"settle_ns = {value:.2f}")
    bound = row[f"{output}_ns"] is None
    print(f"slowest: {output.upper()} in the step {row['from']} to {row['to']}"
          + (f"; a lower bound: it ends its {row['hold_ns']:g} ns hold outside its band" if bound else ""))


def report(folder, corners=None):
    """The full-form report of make settle: every step at every corner, then each corner's
    slowest. folder holds a run folder a corner, FOLDER/CORNER/spec/settle_CORNER/CORNER;
    the five locked corners must be there. A crossing's slowest step is marked as such,
    since CI's short form runs at the locked corners."""
    folder = Path(folder)
    if not folder.is_dir():
        raise Dac8SettleError(f"{folder}: no runs")
    found = sorted(path.name for path in folder.iterdir() if _steps_path(folder, path.name).is_file())
    wanted = corners or LOCKED
    missing = [corner for corner in wanted if corner not in found]
    if missing:
        raise Dac8SettleError(f"{folder}: no steps for {', '.join(missing)}")
    order = list(wanted) + [corner for corner in found if corner not in wanted]
    lines = ["kind,corner,from,to,ref0_ns,ref1_ns"]
    tail = []
    for corner in order:
        rows = read_steps(_steps_path(folder, corner))
        for row in rows:
            lines.append(f"step,{corner},{row['from']},{row['to']},"
                         f"{_text(row, 'ref0')},{_text(row, 'ref1')}")
        value, row, output = slowest(rows)
        bound = row[f"{output}_ns"] is None
        kind = "slowest" if corner in LOCKED else "slowest_crossing"
        tail.append(f"{kind},{corner},{row['from']},{row['to']},"
                    f"{'>' if bound else ''}{value:.1f},{output.upper()}")
    return lines + tail


def _steps_path(folder, corner):
    return Path(folder) / corner / "spec" / f"settle_{corner}" / corner / "steps.csv"


def _text(row, output):
    value = row[f"{output}_ns"]
    return f">{row['hold_ns']:g}" if value is None else f"{value:.1f}"


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--report":
            print("\n".join(report(argv[2])))
        elif len(argv) == 2 and not argv[1].startswith("-"):
            post(argv[1])
        else:
            raise SystemExit("usage: python3 -m measure.dac8_settle SCHEDULE | --report FOLDER")
    except (Dac8SettleError, SettleError, RawError, StudyError, ValueError) as error:
        raise SystemExit(f"dac8_settle: {error}")


if __name__ == "__main__":
    main(sys.argv)
