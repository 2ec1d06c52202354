import os
import sys
from pathlib import Path

import numpy as np

from measure import ladder
from measure.dac import CODES, dac_linearity
from measure.rawfile import read


class DcError(ValueError):
    pass


def sweep_readings(path):
    """REF0 and REF1 at codes 0..255 from the one plot of a .dc sweep of the code."""
    vectors = read(path, ["v(code)", "v(ref0)", "v(ref1)"], points=CODES)
    codes = vectors["v(code)"]
    off = np.flatnonzero(np.abs(codes - np.arange(CODES)) > 1e-6)
    if off.size:
        raise DcError(f"{path}: point {off[0]} of the sweep is at code {codes[off[0]]:g}, not {off[0]}")
    return vectors["v(ref0)"], vectors["v(ref1)"]


def model_error(folder, netlist, ref0, ref1):
    """Worst difference in LSB between the readings and the ladder of the extracted string.

    The units take the kit's nominal resistance at the run's own corner, so under mismatch the
    figure holds the mismatch too.
    """
    network = ladder.read_netlist(netlist)
    keys = {(unit.model, unit.l) for unit in network.units if not ladder.is_dummy(unit)}
    ohms = ladder.kit_ohms(folder / "run.sp", sorted(keys), folder / "ladder")
    return ladder.worst_error(ref0, ref1, ladder.model_readings(network, ohms))


def main(argv):
    name = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise SystemExit("dac8_dc: no folder given and SIGNOFF_DIR is not set")
    folder = Path(name)
    netlist = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        raise SystemExit("dac8_dc: no netlist given and SIGNOFF_NETLIST is not set")
    path = folder / "dc.raw"
    ref0, ref1 = sweep_readings(path)
    figures = dac_linearity(ref0, ref1)
    print(f"inl_lsb = {figures['inl_lsb']:.6g}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.6g}")
    print(f"monotonic = {figures['monotonic']}")

    # A netlist that the model cannot read leaves model_error_lsb unprinted, so its row fails
    # as not measured while the readings' own rows are still judged. A cut line that fails
    # LVS leaves the extracted nets without the schematic's names.
    try:
        worst = model_error(folder, netlist, ref0, ref1)
    except ladder.LadderError as error:
        print(f"* model_error_lsb not measured: {error}")
        return
    print(f"model_error_lsb = {worst.error_lsb:.6g}")
    print(f"* worst model error at code {worst.code} on {worst.output}")


if __name__ == "__main__":
    main(sys.argv)
