import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fapn]?)$")


class WiringError(ValueError):
    pass


def base(node):
    """The net of an extracted node: Magic names a net's other pieces NET__..."""
    return node.split("__")[0].lower()


def farads(text, where):
    match = VALUE.match(text.lower())
    if not match:
        raise WiringError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring_ff(path, nets):
    """fF of every capacitor that touches each net's pieces, coupling counted in full."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    wanted = {net.lower(): 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: a capacitor line is name, two nodes and a value")
        value = farads(words[3], f"{path}:{number}")
        for net in {base(node) for node in words[1:3]}:
            if net in wanted:
                wanted[net] += value * 1e15
                seen.add(net)
    missing = [net for net in wanted if net not in seen]
    if missing:
        raise WiringError(f"{path}: no capacitor on {', '.join(missing)}")
    return wanted


def main(argv):
    if len(argv) < 3:
        raise SystemExit("wiring: give an extracted netlist and one or more nets")
    try:
        found = wiring_ff(argv[1], argv[2:])
    except WiringError as error:
        raise SystemExit(f"wiring: {error}") from None
    for net, value in found.items():
        print(f"{net} = {value:.1f}")


if __name__ == "__main__":
    main(sys.argv)
