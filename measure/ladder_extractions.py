import sys
from pathlib import Path

from measure.ladder import DIFFERENCE_LSB, LadderError, compare_extractions

USAGE = "usage: python3 -m measure.ladder_extractions RC_NETLIST C_NETLIST HEADER FOLDER"


def main(argv):
    """INL and DNL of the ladder model on dac8's rc and c extractions at one corner.

    The command bench of signoff/dac8_rc.toml runs it with $SIGNOFF_NETLIST, the c netlist,
    $SIGNOFF_HEADER and $SIGNOFF_DIR. It exits non-zero when a difference is DIFFERENCE_LSB or
    more, or when a file is missing or cannot be read.
    """
    if len(argv) != 5 or not all(argv[1:]):
        raise SystemExit(USAGE)
    rc_netlist, c_netlist, header, folder = argv[1:]
    try:
        figures, faults, ohms, ladders = compare_extractions(rc_netlist, c_netlist, header,
                                                             Path(folder) / "ladder")
    except LadderError as error:
        raise SystemExit(f"ladder_extractions: {error}") from None
    for (model, l), value in sorted(ohms.items()):
        print(f"* {model} l={l:g}: {value:.6g} ohm")
    for name, path in (("rc", rc_netlist), ("c", c_netlist)):
        ladder = ladders[name]
        print(f"* {name} netlist {path}: {ladder.nodes} ladder nodes, {ladder.core} solved "
              f"together, {ladder.current * 1e6:.6g} uA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if faults:
        raise SystemExit("ladder_extractions: " + "; ".join(faults))
    print(f"* both differences are under {DIFFERENCE_LSB:g} LSB")


if __name__ == "__main__":
    main(sys.argv)
