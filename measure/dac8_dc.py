import csv
import hashlib
import io
import os
import sys
from pathlib import Path

import numpy as np

from measure import ladder
from measure.dac import CODES, bound, dac_linearity, full_positions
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


def model(folder, netlist):
    """The ladder model's REF0 and REF1 at every code, from the extracted string's resistances.

    The units take the kit's nominal resistance at the run's own corner, so under mismatch the
    model's error holds the mismatch too.
    """
    network = ladder.read_netlist(netlist)
    keys = {(unit.model, unit.l) for unit in network.units if not ladder.is_dummy(unit)}
    ohms = ladder.kit_ohms(folder / "run.sp", sorted(keys), folder / "ladder")
    return ladder.model_readings(network, ohms)


def model_error(folder, netlist, ref0, ref1):
    """Worst difference in LSB between the readings and the ladder of the extracted string."""
    return ladder.worst_error(ref0, ref1, model(folder, netlist))


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise DcError(f"{path}: no such netlist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


REPORT_COLUMNS = ("corner", "inl_lsb", "inl_code", "dnl_lsb", "dnl_code_low", "dnl_code_high",
                  "monotonic", "model_error_lsb", "model_code", "string_ua", "string_code",
                  "netlist_sha256")


def corner_report(folder, netlist_digest):
    """One corner's line of the full-form report from its run folder of make dc."""
    path = folder / "dc.raw"
    ref0, ref1 = sweep_readings(path)
    string = -read(path, ["i(vrefh)"], points=CODES)["i(vrefh)"] * 1e6
    figures = bound(*full_positions(ref0, ref1))
    worst = model_error(folder, folder / "cells.spice", ref0, ref1)
    low, high = figures.dnl_at
    return {
        "corner": folder.name,
        "inl_lsb": f"{figures.inl_lsb:.6g}",
        "inl_code": figures.inl_at.code,
        "dnl_lsb": f"{figures.dnl_lsb:.6g}",
        "dnl_code_low": low.code,
        "dnl_code_high": high.code,
        "monotonic": figures.monotonic,
        "model_error_lsb": f"{worst.error_lsb:.6g}",
        "model_code": worst.code,
        "string_ua": f"{float(np.max(string)):.6g}",
        "string_code": int(np.argmax(string)),
        "netlist_sha256": netlist_digest,
    }


def report(run_folder, corners):
    """The full-form report of make dc: each corner's figures with the codes that set them,
    and the digest of the extracted netlist that the runs simulated."""
    run_folder = Path(run_folder)
    netlist_digest = digest(run_folder / "netlists" / "dac8.spice")
    out = io.StringIO()
    writer = csv.DictWriter(out, REPORT_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for corner in corners:
        folder = run_folder / "spec" / "dc" / corner
        if not folder.is_dir():
            raise DcError(f"{folder}: no run of corner {corner}")
        writer.writerow(corner_report(folder, netlist_digest))
    return out.getvalue()


def run_paths(args, program):
    """The run folder and the extracted netlist: the first two arguments, or else signoff's
    SIGNOFF_DIR and SIGNOFF_NETLIST."""
    name = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
    if not name:
        raise SystemExit(f"{program}: no folder given and SIGNOFF_DIR is not set")
    netlist = args[1] if len(args) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        raise SystemExit(f"{program}: no netlist given and SIGNOFF_NETLIST is not set")
    return Path(name), netlist


def main(argv):
    if len(argv) > 1 and argv[1] == "--report":
        if len(argv) < 4:
            raise SystemExit("dac8_dc --report: give the run folder of make dc and its corners")
        sys.stdout.write(report(argv[2], argv[3:]))
        return
    folder, netlist = run_paths(argv[1:], "dac8_dc")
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
