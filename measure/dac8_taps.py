import os
import sys
from pathlib import Path

from measure.dac import CODES, code_taps, dac_linearity
from measure.rawfile import read

TAPS = CODES + 1


def tap_names():
    """Vector names of T0..T256 in an operating point of the extracted dac8: the end taps
    are the VREFL and VREFH ports, the others its nets t1..t255."""
    return ["v(vrefl)"] + [f"v(xdut.t{k})" for k in range(1, TAPS - 1)] + ["v(vrefh)"]


def tap_readings(path):
    """REF0 and REF1 at codes 0..255, each the tap that the code connects, from one
    operating point that holds the 257 taps."""
    names = tap_names()
    vectors = read(path, names, points=1)
    taps = [float(vectors[name][0]) for name in names]
    pairs = [code_taps(code) for code in range(CODES)]
    return [taps[even] for even, _ in pairs], [taps[odd] for _, odd in pairs]


def main(argv):
    name = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise SystemExit("dac8_taps: no folder given and SIGNOFF_DIR is not set")
    ref0, ref1 = tap_readings(Path(name) / "taps.raw")
    figures = dac_linearity(ref0, ref1)
    print(f"inl_lsb = {figures['inl_lsb']:.6g}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.6g}")
    print(f"monotonic = {figures['monotonic']}")


if __name__ == "__main__":
    main(sys.argv)
