import hashlib
import math
import re
import sys
from pathlib import Path

USAGE = "usage: python3 -m measure.extracted_caps NETLIST > FILE"
SUPPLIES = {"vss", "vdd", "0"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)")
ROWS = 32
CHAIN = 9
GROUPS = 4


class ExtractionError(ValueError):
    pass


def farads(text, where):
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise ExtractionError(f"{where}: '{text}' is not a capacitance")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(value):
        raise ExtractionError(f"{where}: '{text}' is not finite")
    if value < 0:
        raise ExtractionError(f"{where}: '{text}' is negative")
    return value


def statements(path):
    """(line number, text) of each element, with its + lines joined on."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


def read_pairs(path):
    """Farads between each pair of nets (a, b), a < b, the supplies joined as 0."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist")
    pairs = {}
    for number, text in statements(path):
        if text[0] not in "Cc":
            continue
        fields = text.split()
        if len(fields) != 4:
            raise ExtractionError(f"{path}:{number}: a capacitor line is name, two nets and a value")
        value = farads(fields[3], f"{path}:{number}")
        nets = ["0" if net in SUPPLIES else net for net in (fields[1].lower(), fields[2].lower())]
        if nets[0] == nets[1]:
            continue
        key = tuple(sorted(nets))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise ExtractionError(f"{path}: no capacitor line")
    return pairs


def read_caps(path):
    """Farads on each signal net: every capacitor touching it, coupling counted in full."""
    return totals(read_pairs(path))


def totals(pairs):
    caps = {}
    for pair, value in pairs.items():
        for net in set(pair) - {"0"}:
            caps[net] = caps.get(net, 0.0) + value
    return caps


def split_caps(pairs):
    """The model's capacitors: to ground for each node (its supplies and the nets outside the
    model), and between two nodes of the model as extracted."""
    names = node_names()
    ground = {}
    coupling = {}
    for (a, b), value in pairs.items():
        nodes = [names[net] for net in (a, b) if net in names]
        if len(nodes) == 2:
            key = tuple(sorted(nodes))
            coupling[key] = coupling.get(key, 0.0) + value
        elif nodes:
            ground[nodes[0]] = ground.get(nodes[0], 0.0) + value
    return dict(sorted(ground.items())), dict(sorted(coupling.items()))


def node_names():
    """Extracted net of each node of the decoder study's model."""
    names = {f"t{k}": f"t{k}" for k in range(1, 256)}
    for r in range(ROWS):
        for k in range(CHAIN):
            names[f"xdec_xrow{r}_m{k}"] = f"m{r}_{k}"
        names[f"xdec_e{r}"] = f"e{r}"
        names[f"xdec_o{r}"] = f"o{r}"

    # 3-bit trees, then the 2-bit tree
    for kind in "eo":
        for g in range(GROUPS):
            for i in range(4):
                names[f"xdec_xtree_n1{kind}_{g}_{i}"] = f"{kind}g{g}_{i}_3"
            for i in range(2):
                names[f"xdec_xtree_n2{kind}_{g}_{i}"] = f"{kind}g{g}_{i}_4"
            names[f"xdec_xtree_g{kind}_{g}"] = f"{kind}g{g}_0_5"
        for i in range(2):
            names[f"xdec_xtree_h{kind}_{i}"] = f"{kind}root_{i}_6"
    names["ref0"] = "ref0"
    names["ref1"] = "ref1"
    return names


def model_caps(caps, path="netlist"):
    nodes = {}
    missing = []
    for net, node in node_names().items():
        if net in caps:
            nodes[node] = caps[net]
        else:
            missing.append(net)
    if missing:
        shown = ", ".join(missing[:10])
        if len(missing) > 10:
            shown += f" and {len(missing) - 10} more"
        raise ExtractionError(f"{path}: no capacitor on {shown}")
    return dict(sorted(nodes.items()))


def main(argv):
    if len(argv) != 2 or not argv[1]:
        raise SystemExit(USAGE)
    netlist = argv[1]
    try:
        pairs = read_pairs(netlist)
        model_caps(totals(pairs), netlist)
    except ExtractionError as error:
        raise SystemExit(f"extracted_caps: {error}") from None
    ground, coupling = split_caps(pairs)
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    lines = [f"# Generated by python3 -m measure.extracted_caps from {netlist} (sha256 {digest}); do not edit",
             "# node and its fF to ground, then two nodes and the fF between them"]
    lines += [f"{node} {value * 1e15:.4f}" for node, value in ground.items()]
    lines += [f"{a} {b} {value * 1e15:.4f}" for (a, b), value in coupling.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
