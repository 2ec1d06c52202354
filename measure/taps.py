import os
import sys
from pathlib import Path

from measure.linearity import linearity
from measure.rawfile import read

TAPS = 257


def tap_volts(plots, taps=TAPS):
    if len(plots) != 1:
        raise ValueError(f"expected one operating point, found plots {sorted(plots)}")
    vectors = next(iter(plots.values()))
    volts = []
    for k in range(taps):
        name = f"v(t{k})"
        if name not in vectors:
            raise ValueError(f"tap voltage {name} is missing")
        if len(vectors[name]) != 1:
            raise ValueError(f"{name} has {len(vectors[name])} points, not one")
        volts.append(vectors[name][0])
    return volts


def main(argv):
    name = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise SystemExit("taps: no folder given and SIGNOFF_DIR is not set")
    folder = Path(name)
    figures = linearity(tap_volts(read(folder / "taps.raw")))
    print(f"inl_lsb = {figures['inl_lsb']:.6g}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.6g}")
    print(f"monotonic = {figures['monotonic']}")


if __name__ == "__main__":
    main(sys.argv)
