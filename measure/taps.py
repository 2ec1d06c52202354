import os
import sys
from pathlib import Path

import numpy as np

from measure.linearity import linearity
from measure.rawfile import read

TAPS = 257


def tap_volts(path, taps=TAPS):
    """T0..T256 of the one operating point in a raw file."""
    names = [f"v(t{k})" for k in range(taps)]
    vectors = read(path, names, points=1)
    return np.array([vectors[name][0] for name in names])


def main(argv):
    name = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise SystemExit("taps: no folder given and SIGNOFF_DIR is not set")
    folder = Path(name)
    figures = linearity(tap_volts(folder / "taps.raw"))
    print(f"inl_lsb = {figures['inl_lsb']:.6g}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.6g}")
    print(f"monotonic = {figures['monotonic']}")


if __name__ == "__main__":
    main(sys.argv)
