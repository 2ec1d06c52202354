import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure.spice import read_statements

KIT = "sky130_fd_pr__"
KIT_KINDS = {"nfet_": "n", "pfet_": "p", "res_high_po_": "r"}
KIT_TERMINALS = {"n": 4, "p": 4, "r": 3}
PORTS = ["REF0", "REF1", "VREFH", "VREFL", "VDD", "VSS"]
SHOWN = 20
NAMES_SHOWN = 6
X = 2  # unknown level

Instance = namedtuple("Instance", "line name nets ref")
Failure = namedtuple("Failure", "code message")


class FunctionError(ValueError):
    pass


class Subckt:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.instances = []


# PARSER

def _kit_kind(ref):
    for prefix, kind in KIT_KINDS.items():
        if ref.startswith(KIT + prefix):
            return kind
    return None


def parse(path):
    """Subcircuits of a netlist file by lower-case name."""
    path = Path(path)

    subckts = {}
    current = None
    for number, line in read_statements(path, FunctionError):
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise FunctionError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise FunctionError(f"{path}:{number}: .subckt needs a name and plain ports")
            name, ports = words[1], words[2:]
            if name.lower() in subckts:
                raise FunctionError(f"{path}:{number}: .subckt {name} is defined twice")
            if name.lower().startswith(KIT):
                raise FunctionError(f"{path}:{number}: .subckt {name} takes a kit model's name")
            lower = [port.lower() for port in ports]
            if len(set(lower)) != len(lower):
                raise FunctionError(f"{path}:{number}: .subckt {name} names a port twice")
            current = Subckt(name, ports, number)
            subckts[name.lower()] = current
        elif first == ".ends":
            if current is None:
                raise FunctionError(f"{path}:{number}: .ends outside a .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                raise FunctionError(f"{path}:{number}: .ends does not close .subckt {current.name}")
            current = None
        elif first == ".end":
            break
        elif first.startswith("x"):
            if current is None:
                raise FunctionError(f"{path}:{number}: instance {words[0]} outside a .subckt")
            current.instances.append(_instance(path, number, words))
        else:
            raise FunctionError(f"{path}:{number}: cannot parse '{line}'")
    if current is not None:
        raise FunctionError(f"{path}:{current.line}: .subckt {current.name} has no .ends")

    for subckt in subckts.values():
        for instance in subckt.instances:
            _check_instance(path, subckts, instance)
    return subckts


def _instance(path, number, words):
    params = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if params < 2 or not all(re.fullmatch(r"[A-Za-z_]\w*=[^=]+", word) for word in words[params:]):
        raise FunctionError(f"{path}:{number}: cannot parse instance {words[0]}")
    nets = words[1:params - 1]
    if any(net == "0" for net in nets):
        raise FunctionError(f"{path}:{number}: net 0 is global in SPICE and is not followed here")
    return Instance(number, words[0], nets, words[params - 1])


def _check_instance(path, subckts, instance):
    ref = instance.ref.lower()
    if ref in subckts:
        expected = len(subckts[ref].ports)
    elif _kit_kind(ref):
        expected = KIT_TERMINALS[_kit_kind(ref)]
    elif ref.startswith(KIT):
        raise FunctionError(f"{path}:{instance.line}: kit model {instance.ref} is not a fet or "
                            "res_high_po, so this check cannot follow it")
    else:
        raise FunctionError(f"{path}:{instance.line}: {instance.ref} is neither a subcircuit "
                            "of the file nor a kit model")
    if len(instance.nets) != expected:
        raise FunctionError(f"{path}:{instance.line}: {instance.name} gives {len(instance.nets)} "
                            f"nets to {instance.ref}, which has {expected}")


# FLATTENING

class Flat:
    def __init__(self):
        self.names = []  # node names by id
        self.fets = []  # (kind, drain, gate, source)
        self.resistors = []  # (end, end, body, name, line)

    def node(self, name):
        self.names.append(name)
        return len(self.names) - 1


def flatten(path, subckts, top):
    if top.lower() not in subckts:
        raise FunctionError(f"{path}: no .subckt {top}")
    cell = subckts[top.lower()]
    flat = Flat()
    ports = {port.lower(): flat.node(port) for port in cell.ports}
    _expand(path, subckts, flat, cell, ports, "", [cell.name.lower()])
    return flat, ports


def _expand(path, subckts, flat, cell, nodes, prefix, stack):
    def node(net):
        if net.lower() not in nodes:
            nodes[net.lower()] = flat.node(prefix + net)
        return nodes[net.lower()]

    names = set()
    for instance in cell.instances:
        if instance.name.lower() in names:
            raise FunctionError(f"{path}:{instance.line}: instance {instance.name} appears twice "
                                f"in {cell.name}")
        names.add(instance.name.lower())
        ids = [node(net) for net in instance.nets]
        ref = instance.ref.lower()
        if ref in subckts:
            if ref in stack:
                raise FunctionError(f"{path}:{instance.line}: {instance.ref} contains itself "
                                    f"({prefix}{instance.name})")
            child = subckts[ref]
            ports = {port.lower(): id for port, id in zip(child.ports, ids)}
            _expand(path, subckts, flat, child, ports, f"{prefix}{instance.name}/", stack + [ref])
            continue
        kind = _kit_kind(ref)
        if kind == "r":
            flat.resistors.append((*ids, prefix + instance.name, instance.line))
        else:
            flat.fets.append((kind, ids[0], ids[1], ids[2]))


# RESISTOR STRING

def string_taps(path, flat, vrefl, vrefh, vss, units):
    """Node of each tap, counted in units from VREFL."""
    ends = {}
    chain = []
    for index, (a, b, body, name, line) in enumerate(flat.resistors):
        if a == b == body == vss:
            continue
        if a == b:
            raise FunctionError(f"{path}:{line}: {name} is off the string (both ends on one node)")
        chain.append(index)
        ends.setdefault(a, []).append(index)
        ends.setdefault(b, []).append(index)

    taps = [vrefl]
    used = set()
    node = vrefl
    while node != vrefh:
        touching = ends.get(node, [])
        allowed = 1 if node == vrefl else 2
        if len(touching) > allowed:
            names = ", ".join(flat.resistors[index][3] for index in touching)
            raise FunctionError(f"{path}: the string branches at {flat.names[node]} ({names})")
        following = [index for index in touching if index not in used]
        if not following:
            raise FunctionError(f"{path}: the string from VREFL stops at {flat.names[node]}, "
                                "short of VREFH")
        used.add(following[0])
        a, b = flat.resistors[following[0]][:2]
        node = b if a == node else a
        taps.append(node)
    if len(ends.get(vrefh, [])) != 1:
        raise FunctionError(f"{path}: the string continues past VREFH")
    if len(used) != units:
        raise FunctionError(f"{path}: the string has {len(used)} units from VREFL to VREFH, "
                            f"and {units} are needed")
    for index in chain:
        if index not in used:
            name, line = flat.resistors[index][3:]
            raise FunctionError(f"{path}:{line}: {name} is off the string")
    return taps


# SWITCH-LEVEL WALK

def components(count, a, b):
    """Label of each node's connected component over the edges (a, b): its lowest node."""
    labels = np.arange(count)
    while True:
        left, right = labels[a], labels[b]
        apart = left != right
        if not apart.any():
            return labels
        left, right = left[apart], right[apart]
        np.minimum.at(labels, np.maximum(left, right), np.minimum(left, right))
        while True:
            jumped = labels[labels]
            if np.array_equal(jumped, labels):
                break
            labels = jumped


State = namedtuple("State", "levels sure maybe on may fight bridges")


class Walk:
    """Ternary switch-level network: fets are switches, resistors are open, levels are 0, 1 and X.

    VDD, VSS and the data inputs are sources. A path ends at a source and does not pass
    through it. Otherwise every node on VDD would also reach VSS through any inverter whose
    input is still unknown.
    """

    def __init__(self, flat, sources):
        self.count = len(flat.names)
        rows = {(kind == "n", gate, min(drain, source), max(drain, source))
                for kind, drain, gate, source in flat.fets if drain != source}
        table = np.array(sorted(rows), dtype=np.int64).reshape(-1, 4)
        self.nfet = table[:, 0].astype(bool)
        self.gate, a, b = table[:, 1], table[:, 2], table[:, 3]
        self.sources = np.array(sources, dtype=np.int64)

        # near is the terminal that is not a source, where there is one
        source = np.zeros(self.count, dtype=bool)
        source[self.sources] = True
        self.inner = ~source[a] & ~source[b]
        self.attached = source[a] ^ source[b]
        self.bridged = source[a] & source[b]
        self.near = np.where(source[a] & ~source[b], b, a)
        self.far = np.where(source[a] & ~source[b], a, b)

    def switches(self, levels):
        gate = levels[self.gate]
        on = np.where(self.nfet, gate == 1, gate == 0)
        may = np.where(self.nfet, gate != 0, gate != 1)
        return on, may

    def labels(self, active):
        edges = active & self.inner
        return components(self.count, self.near[edges], self.far[edges])

    def reaches(self, labels, active, levels, level):
        edges = active & self.attached & (levels[self.far] == level)
        found = np.zeros(self.count, dtype=bool)
        found[labels[self.near[edges]]] = True
        return found[labels]

    def settle(self, source_levels, passes):
        """State at the fixpoint, or None past the pass limit."""
        levels = np.full(self.count, X, dtype=np.int8)
        levels[self.sources] = source_levels
        for _ in range(passes):
            on, may = self.switches(levels)
            sure, maybe = self.labels(on), self.labels(may)
            high = self.reaches(sure, on, levels, 1)
            low = self.reaches(sure, on, levels, 0)
            updated = np.full(self.count, X, dtype=np.int8)
            updated[high & ~self.reaches(maybe, may, levels, 0)] = 1
            updated[low & ~self.reaches(maybe, may, levels, 1)] = 0
            updated[self.sources] = source_levels
            if np.array_equal(updated, levels):
                fight = high & low
                fight[self.sources] = False
                bridges = on & self.bridged & (levels[self.near] != levels[self.far])
                return State(levels, sure, maybe, on, may, fight, bridges)
            levels = updated
        return None


def _names(names, ids):
    return listing(sorted({names[id] for id in ids}, key=str.lower))


def listing(listed):
    """The first few items of a list, joined, and how many more there are."""
    if len(listed) > NAMES_SHOWN:
        return ", ".join(listed[:NAMES_SHOWN]) + f" and {len(listed) - NAMES_SHOWN} more"
    return ", ".join(listed)


def _taps(taps):
    return listing([f"T{t}" for t in taps]) if len(taps) else "no tap"


def _output(flat, walk, state, taps, node, expected):
    """Problems of one output at the fixpoint, or an empty list."""
    found = np.flatnonzero(state.sure[taps] == state.sure[node])
    extra = [t for t in np.flatnonzero(state.maybe[taps] == state.maybe[node]) if t not in found]
    component = ~walk.bridged & (state.maybe[walk.near] == state.maybe[node])
    touched = component & (state.levels[walk.gate] == X)
    driven = walk.far[component & state.may & walk.attached]
    if list(found) == [expected] and not extra and not touched.any() and not len(driven):
        return []
    text = f"on {_taps(found)}, expected T{expected}"
    if extra:
        text += f", may reach {_taps(extra)}"
    if touched.any():
        text += f", unknown gates {_names(flat.names, walk.gate[touched])}"
    if len(driven):
        text += f", reaches {_names(flat.names, driven)}"
    return [text]


def check(path, top, passes=None):
    """Switch-level walk of TOP over every code, not a simulation.

    Each code sets D0..D(N-1), VDD and VSS and leaves every other node unknown. Fets
    are switches on their gate level and resistors are open. The levels are refined
    until nothing changes, and then each output must surely reach its one tap, may
    reach no other tap or source, and must meet no fet with an unknown gate.
    Returns (passed, total, failures); a malformed netlist raises FunctionError.
    """
    subckts = parse(path)
    flat, ports = flatten(path, subckts, top)
    where = f"{path}:{subckts[top.lower()].line}: .subckt {top}"
    for name in PORTS:
        if name.lower() not in ports:
            raise FunctionError(f"{where} has no port {name}")
    data = sorted((port for port in ports if re.fullmatch(r"d\d+", port)), key=lambda port: int(port[1:]))
    if not data:
        raise FunctionError(f"{where} has no data port D0")
    if data != [f"d{bit}" for bit in range(len(data))]:
        raise FunctionError(f"{where} has data ports {', '.join(data).upper()}, not D0 to D{len(data) - 1}")
    width = len(data)
    total = 2 ** width
    taps = np.array(string_taps(path, flat, ports["vrefl"], ports["vrefh"], ports["vss"], total))
    if passes is None:
        passes = len(flat.names) + 2

    walk = Walk(flat, [ports["vdd"], ports["vss"]] + [ports[name] for name in data])
    passed = 0
    failures = []
    for code in range(total):
        source_levels = np.array([1, 0] + [(code >> bit) & 1 for bit in range(width)], dtype=np.int8)
        state = walk.settle(source_levels, passes)
        if state is None:
            raise FunctionError(f"{path}: code {code} does not settle in {passes} passes")

        problems = []
        for output, expected in (("REF0", code + (code & 1)), ("REF1", code | 1)):
            problems += [f"{output} {text}" for text in
                         _output(flat, walk, state, taps, ports[output.lower()], expected)]
        if state.fight.any():
            problems.append(f"fight at {_names(flat.names, np.flatnonzero(state.fight))}")
        if state.bridges.any():
            ends = np.concatenate([walk.near[state.bridges], walk.far[state.bridges]])
            problems.append(f"fight between {_names(flat.names, ends)}")

        if problems:
            failures.append(Failure(code, "; ".join(problems)))
        else:
            passed += 1
    return passed, total, failures


def report(passed, total, failures, shown=SHOWN):
    """Lines to print: the first failing codes, how many more, and the count."""
    failures = sorted(failures)
    lines = [f"code {failure.code}: {failure.message}" for failure in failures[:shown]]
    if len(failures) > shown:
        lines.append(f"and {len(failures) - shown} more failing codes")
    lines.append(f"function = {passed} of {total} codes")
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.function NETLIST TOP")
    try:
        passed, total, failures = check(argv[1], argv[2])
    except FunctionError as error:
        raise SystemExit(f"function: {error}") from error
    print("\n".join(report(passed, total, failures)))
    if failures or passed != total:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
