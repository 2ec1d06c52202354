import re
import sys
from pathlib import Path

import numpy as np

from measure import ladder
from measure.dac import CODES, OUTPUTS, Position, bound, reading_tap
from measure.dac8_dc import DcError, model, run_paths
from measure.rawfile import read

TAPS = CODES + 1

def tap_names():
    """Vector names of T0..T256 in the short form's raw file: the end taps are the VREFL and
    VREFH ports, the others dac8's nets t1..t255."""
    return ["v(vrefl)"] + [f"v(xdut.t{k})" for k in range(1, TAPS - 1)] + ["v(vrefh)"]


def read_codes(path):
    """The short form's code list: one code a line, rising, each once, 0 and 255 among them."""
    path = Path(path)
    if not path.is_file():
        raise DcError(f"{path}: no such code list")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not re.fullmatch(r"[0-9]+", text) or int(text) >= CODES:
            raise DcError(f"{path}:{number}: '{text}' is not a code of 0..{CODES - 1}")
        codes.append(int(text))
    if not codes:
        raise DcError(f"{path}: no code")
    if codes != sorted(set(codes)):
        raise DcError(f"{path}: the codes do not rise, each once")
    for end in (0, CODES - 1):
        if end not in codes:
            raise DcError(f"{path}: code {end}, an end of the terminal line, is not swept")
    return codes


def sweep(path, codes):
    """REF0, REF1 and the 257 tap nets at each swept code, as arrays by point."""
    names = ["v(code)", "v(ref0)", "v(ref1)"] + tap_names()
    vectors = read(path, names, points=len(codes))
    read_codes_of_sweep = vectors["v(code)"]
    off = np.flatnonzero(np.abs(read_codes_of_sweep - np.array(codes)) > 1e-6)
    if off.size:
        raise DcError(f"{path}: point {off[0]} of the sweep is at code "
                      f"{read_codes_of_sweep[off[0]]:g}, not {codes[off[0]]}")
    taps = np.array([vectors[name] for name in tap_names()]).T
    return vectors["v(ref0)"], vectors["v(ref1)"], taps


def positions(codes, ref0, ref1, taps):
    """Every reading of the full form, 256 codes by lower and upper output.

    A reading at a swept code is the simulated one. Any other is bounded by its tap net,
    lowest and highest over the swept codes of its row (over every swept code where its row
    has none), moved by the lowest and highest decoder error (REF minus its tap net) of the
    sweep. Returns (lower, upper, error_low, error_high, snapshots), lower and upper each a
    list of 256 Positions, snapshots the tap voltages of each swept code.
    """
    codes = list(codes)
    taps = np.asarray(taps, dtype=float)
    ref = np.array([ref0, ref1], dtype=float)
    if taps.shape != (len(codes), TAPS) or ref.shape != (2, len(codes)):
        raise DcError(f"{len(codes)} codes need {len(codes)} readings of each output and "
                      f"{len(codes)} x {TAPS} tap voltages")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(ref))):
        raise DcError("a reading or a tap voltage is not finite")

    # decoder error at the swept codes
    errors = []
    swept = {}
    for point, code in enumerate(codes):
        for output in range(2):
            tap = reading_tap(code, output)
            errors.append(ref[output, point] - taps[point, tap])
            swept[(code, output)] = float(ref[output, point])
    error_low, error_high = min(errors), max(errors)
    tap_low, tap_high = {}, {}
    for row in range(CODES // 8):
        points = [point for point, code in enumerate(codes) if code // 8 == row] or range(len(codes))
        tap_low[row] = taps[list(points)].min(axis=0)
        tap_high[row] = taps[list(points)].max(axis=0)

    lower, upper = [], []
    for code in range(CODES):
        for output in range(2):
            tap = reading_tap(code, output)
            if (code, output) in swept:
                value = swept[(code, output)]
                position = Position(code, OUTPUTS[output], tap, value, value, True)
            else:
                position = Position(code, OUTPUTS[output], tap, float(tap_low[code // 8][tap] + error_low),
                                    float(tap_high[code // 8][tap] + error_high), False)
            (lower if tap == code else upper).append(position)
    snapshots = {code: taps[point] for point, code in enumerate(codes)}
    return lower, upper, error_low, error_high, snapshots


def model_bound(lower, upper, model, lsb=ladder.LSB):
    """Worst |reading - model| in LSB, each reading at its worst end, with the position."""
    model_ref0, model_ref1 = model
    worst, at = -1.0, None
    for position in lower + upper:
        values = model_ref0 if position.output == "REF0" else model_ref1
        expected = values[position.code]
        error = max(abs(position.low - expected), abs(position.high - expected)) / lsb
        if error > worst:
            worst, at = error, position
    return worst, at


def _where(position):
    kind = "read" if position.swept else "bounded from its tap net"
    return f"T{position.tap} on {position.output} at code {position.code}, {kind}"


def main(argv):
    if len(argv) < 2:
        raise SystemExit("dac8_dc_short: give the code list")
    codes = read_codes(argv[1])
    folder, netlist = run_paths(argv[2:], "dac8_dc_short")

    ref0, ref1, taps = sweep(folder / "dc.raw", codes)
    lower, upper, error_low, error_high, snapshots = positions(codes, ref0, ref1, taps)
    figures = bound(lower, upper, error_low, error_high, snapshots)
    print(f"inl_lsb = {figures.inl_lsb:.6g}")
    print(f"dnl_lsb = {figures.dnl_lsb:.6g}")
    print(f"monotonic = {figures.monotonic}")
    print(f"* {len(codes)} codes swept; decoder error from {figures.error_low:.6g} to "
          f"{figures.error_high:.6g} LSB")
    print(f"* worst INL at {_where(figures.inl_at)}")
    below, above = figures.dnl_at
    print(f"* worst DNL from {_where(below)} to {_where(above)}")

    # A netlist that the model cannot read leaves model_error_lsb unprinted, so its row fails
    # as not measured while the readings' own rows are still judged
    try:
        readings = model(folder, netlist)
    except ladder.LadderError as error:
        print(f"* model_error_lsb not measured: {error}")
        return
    worst, at = model_bound(lower, upper, readings)
    print(f"model_error_lsb = {worst:.6g}")
    print(f"* worst model error at {_where(at)}")


if __name__ == "__main__":
    main(sys.argv)
