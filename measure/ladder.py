import math
import numbers
import re
import subprocess
import sys
from collections import deque, namedtuple
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from measure.spice import read_statements

VREFH_VOLTS = 1.6
VREFL_VOLTS = 0.2
LSB = 1.4 / 256
CODES = 256
ROWS = 32
ROW_TAPS = 9
GROUP_ROWS = 8
HELD = ("vrefh", "vrefl")

RESISTOR = "sky130_fd_pr__res_"
FETS = {"sky130_fd_pr__nfet_": "n", "sky130_fd_pr__pfet_": "p"}
# w is fixed by the kit's model name, so it is parsed and not used
UNIT_PARAMETERS = ("l", "w")
ROW_NODE = re.compile(r"xdec_xrow(\d+)_m(\d+)")
TAP_NET = re.compile(r"t(\d+)")

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")

CELLS_LINE = ".include cells.spice"
MISMATCH = re.compile(r"\b(mc_mm_switch\s*=\s*)(\{[^{}]*\}|'[^']*'|[^\s{}=']+)", re.IGNORECASE)
PRINTED = re.compile(r"(ohms\d+)\s*=\s*(\S+)")
UNITS_DECK = "units.sp"
UNITS_LOG = "units.log"
LOG_TAIL = 20

# the rc and the c extraction of dac8 must give INL and DNL within this of each other
DIFFERENCE_LSB = 0.05
EXTRACTION_FIGURES = ("inl_rc_lsb", "inl_c_lsb", "dnl_rc_lsb", "dnl_c_lsb", "inl_difference_lsb",
                      "dnl_difference_lsb")

Resistor = namedtuple("Resistor", "name a b ohms")
Unit = namedtuple("Unit", "name r0 r1 model l")
Device = namedtuple("Device", "name kind drain source")
Netlist = namedtuple("Netlist", "path name ports resistors units devices")
Ladder = namedtuple("Ladder", "volts nodes core current")
Readings = namedtuple("Readings", "ref0 ref1")
Worst = namedtuple("Worst", "error_lsb code output")


class LadderError(ValueError):
    pass


def number(text, where, what):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise LadderError(f"{where}: {what} '{text}' is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) or ""]
    if not math.isfinite(value):
        raise LadderError(f"{where}: {what} '{text}' is not finite")
    return value


def base(node):
    """The net of an extracted node, whose other pieces Magic names NET__..."""
    return node.split("__")[0]


def tap_net(k):
    if k == 0:
        return "vrefl"
    if k == CODES:
        return "vrefh"
    return f"t{k}"


# NETLIST

def read_netlist(path):
    """The one flat .subckt of an extracted netlist: wiring resistors, kit resistors, fets."""
    path = Path(path)

    name = None
    ports = []
    ended = False
    resistors, units, devices = [], [], []
    for line_number, line in read_statements(path, LadderError):
        where = f"{path}:{line_number}"
        words = line.split()
        first = words[0].lower()
        if first == ".end":
            break
        if first == ".subckt":
            if name is not None:
                raise LadderError(f"{where}: a second .subckt, and the ladder reads one flat "
                                  ".subckt")
            if len(words) < 2:
                raise LadderError(f"{where}: .subckt has no name")
            name = words[1]
            ports = [port.lower() for port in words[2:]]
            continue
        if first == ".ends":
            if name is None or ended:
                raise LadderError(f"{where}: .ends with no open .subckt")
            ended = True
            continue
        if name is None or ended:
            raise LadderError(f"{where}: '{words[0]}' is outside the .subckt")
        if first[0] == "c":
            continue
        if first[0] == "r":
            resistors.append(_resistor(where, words))
        elif first[0] == "x":
            _instance(where, line, units, devices)
        else:
            raise LadderError(f"{where}: cannot parse '{line}'")
    if name is None:
        raise LadderError(f"{path}: no .subckt")
    if not ended:
        raise LadderError(f"{path}: .subckt {name} has no .ends")
    return Netlist(path, name, ports, resistors, units, devices)


def _resistor(where, words):
    if len(words) != 4:
        raise LadderError(f"{where}: a wiring resistor line is name, two nodes and ohms")
    ohms = number(words[3], where, f"{words[0]} value")
    if ohms <= 0:
        raise LadderError(f"{where}: {words[0]} has {ohms} ohms")
    return Resistor(words[0], words[1].lower(), words[2].lower(), ohms)


def _instance(where, line, units, devices):
    words = re.sub(r"\s*=\s*", "=", line).split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 2:
        raise LadderError(f"{where}: cannot parse instance {words[0]}")
    model = words[first - 1].lower()
    nodes = [node.lower() for node in words[1:first - 1]]
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise LadderError(f"{where}: cannot parse '{word}' on {words[0]}")
        parameters[key.lower()] = number(value, where, f"{words[0]} {key}")

    if model.startswith(RESISTOR):
        if len(nodes) != 3:
            raise LadderError(f"{where}: {words[0]} gives {len(nodes)} nodes to {model}, "
                              "which has 3")
        unread = sorted(set(parameters) - set(UNIT_PARAMETERS))
        if unread:
            raise LadderError(f"{where}: {words[0]} sets {', '.join(unread)}, which the ladder "
                              "does not model")
        if "l" not in parameters:
            raise LadderError(f"{where}: {words[0]} has no l")
        units.append(Unit(words[0], nodes[0], nodes[1], model, parameters["l"]))
        return
    kind = next((kind for prefix, kind in FETS.items() if model.startswith(prefix)), None)
    if kind is None:
        raise LadderError(f"{where}: {words[0]} is a {model}, neither a kit resistor nor a fet")
    if len(nodes) != 4:
        raise LadderError(f"{where}: {words[0]} gives {len(nodes)} nodes to {model}, which has 4")
    devices.append(Device(words[0], kind, nodes[0], nodes[2]))


def is_dummy(unit):
    return base(unit.r0) == "vss" and base(unit.r1) == "vss"


# KIT UNITS

def corner_header(source, header_only=False):
    """The corner header of a sign-off run, with mismatch switched off.

    source is a run deck that signoff sim wrote, whose header is the lines before its cells, or
    with header_only the header file that a command bench reads as $SIGNOFF_HEADER, which is all
    header and holds no cells.
    """
    path = Path(source)
    what = "header" if header_only else "run deck"
    if not path.is_file():
        raise LadderError(f"{path}: no such {what}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LadderError(f"{path}: cannot be read ({error})") from error
    found = [index for index, line in enumerate(lines) if line.strip() == CELLS_LINE]
    if header_only:
        if found:
            raise LadderError(f"{path}: '{CELLS_LINE}' is there, and a header holds no cells")
        header = lines
    elif len(found) != 1:
        raise LadderError(f"{path}: '{CELLS_LINE}' is there {len(found)} times, not once")
    else:
        header = lines[:found[0]]
    switched = 0
    in_param = False
    for index, line in enumerate(header):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].startswith("+"):
            in_param = words[0].lower() == ".param"
        if in_param:
            header[index], count = MISMATCH.subn(r"\g<1>0", line)
            switched += count
    if not switched:
        where = "" if header_only else f" before '{CELLS_LINE}'"
        raise LadderError(f"{path}: no .param MC_MM_SWITCH{where}")
    return header


def _unit_key(key):
    try:
        model, l = key
    except (TypeError, ValueError):
        raise LadderError(f"{key!r} is not a (model, l) pair") from None
    if not isinstance(model, str) or not re.fullmatch(r"\w+", model):
        raise LadderError(f"{model!r} is not a kit model name")
    if not _finite(l) or l <= 0:
        raise LadderError(f"l of {model} is {l!r}, not a length")
    return model, l


def _tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL:])


def kit_ohms(run_deck, keys, folder, header_only=False):
    """Nominal ohms of one kit resistor of each (model, l) in the corner of a sign-off run deck.

    It runs one ngspice operating point in folder with each unit across the drop a unit of the
    string sees, on the models and parameters the sign-off simulation used. With header_only,
    run_deck is a command bench's header file (corner_header).
    """
    header = corner_header(run_deck, header_only)
    keys = list(dict.fromkeys(_unit_key(key) for key in keys))
    if not keys:
        raise LadderError("no units to measure")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / UNITS_DECK

    drop = repr(LSB)
    lines = list(header)
    for index, (model, l) in enumerate(keys):
        lines.append(f"xu{index} u{index} 0 0 {model} l={float(l):.12g}")
        lines.append(f"vu{index} u{index} 0 {drop}")
    # echo prints 6 digits whatever numdgt is, so print carries the values
    lines += [".control", "set numdgt=12", "op"]
    for index in range(len(keys)):
        lines.append(f"let ohms{index} = {drop} / -i(vu{index})")
        lines.append(f"print ohms{index}")
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    try:
        run = subprocess.run(["ngspice", "-b", UNITS_DECK], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise LadderError(f"{deck}: ngspice is not on PATH") from None
    (folder / UNITS_LOG).write_text(run.stdout)
    tail = _tail(run.stdout)
    if run.returncode != 0:
        raise LadderError(f"{deck}: ngspice exited with {run.returncode}\n{tail}")

    printed = {}
    for line in run.stdout.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    ohms = {}
    for index, key in enumerate(keys):
        name = f"ohms{index}"
        if name not in printed:
            raise LadderError(f"{deck}: ngspice printed no {name} for {key[0]} l={key[1]}\n{tail}")
        try:
            value = float(printed[name])
        except ValueError:
            value = printed[name]
        if not _finite(value) or value <= 0:
            raise LadderError(f"{deck}: {key[0]} l={key[1]} comes to {value!r} ohms\n{tail}")
        ohms[key] = value
    return ohms


# SOLVER

def solve(netlist, ohms, vrefh=VREFH_VOLTS, vrefl=VREFL_VOLTS):
    """Node voltages of the string with VREFH and VREFL held.

    ohms gives a unit's resistance by (model, l), as a dict such as kit_ohms returns or as a
    function of model and l.
    """
    if not isinstance(netlist, Netlist):
        netlist = read_netlist(netlist)
    for held in HELD:
        if held not in netlist.ports:
            raise LadderError(f"{netlist.path}: .subckt {netlist.name} has no port {held.upper()}")
    if not callable(ohms) and not isinstance(ohms, Mapping):
        raise LadderError(f"ohms is {type(ohms).__name__}, neither a dict nor a function")

    # graph of wiring and units
    neighbours = {}
    unit_neighbours = {}

    def join(a, b, conductance):
        neighbours.setdefault(a, {})
        neighbours.setdefault(b, {})
        if a != b:
            neighbours[a][b] = neighbours[a].get(b, 0.0) + conductance
            neighbours[b][a] = neighbours[b].get(a, 0.0) + conductance

    for resistor in netlist.resistors:
        join(resistor.a, resistor.b, 1.0 / resistor.ohms)
    values = {}
    strung = [unit for unit in netlist.units if not is_dummy(unit)]
    for unit in strung:
        key = (unit.model, unit.l)
        if key not in values:
            if callable(ohms):
                values[key] = ohms(*key)
            elif key in ohms:
                values[key] = ohms[key]
            else:
                raise LadderError(f"{netlist.path}: unit {unit.name} is a {unit.model} of "
                                  f"l={unit.l}, which ohms does not give")
            if not _finite(values[key]) or values[key] <= 0:
                raise LadderError(f"{netlist.path}: unit {unit.name} comes to {values[key]!r} "
                                  "ohms")
        join(unit.r0, unit.r1, 1.0 / values[key])
        unit_neighbours.setdefault(unit.r0, set()).add(unit.r1)
        unit_neighbours.setdefault(unit.r1, set()).add(unit.r0)
    for held in HELD:
        if not neighbours.get(held):
            raise LadderError(f"{netlist.path}: {held.upper()} touches no resistor")

    # ladder nodes
    ladder = _reach(neighbours, "vrefl")
    if "vrefh" not in ladder:
        raise LadderError(f"{netlist.path}: the string is open, the units from VREFL end at "
                          f"{_farthest(neighbours, unit_neighbours, 'vrefl')}, which has no path "
                          "to VREFH")
    for unit in strung:
        for node in (unit.r0, unit.r1):
            if node not in ladder:
                raise LadderError(f"{netlist.path}: {node} of unit {unit.name} has no path to "
                                  "VREFH or VREFL")

    names = sorted(ladder)
    index = {name: i for i, name in enumerate(names)}
    adjacency = [{index[m]: g for m, g in neighbours[name].items()} for name in names]
    volts = np.zeros(len(names))
    fixed = {index["vrefh"]: vrefh, index["vrefl"]: vrefl}
    for i, value in fixed.items():
        volts[i] = value

    # dangling branches and series chains
    order = []
    eliminated = np.zeros(len(names), dtype=bool)
    queue = [i for i in range(len(names)) if i not in fixed and len(adjacency[i]) <= 2]
    while queue:
        i = queue.pop()
        if eliminated[i] or len(adjacency[i]) > 2:
            continue
        links = list(adjacency[i].items())
        total = sum(g for _, g in links)
        order.append((i, [m for m, _ in links], [g / total for _, g in links]))
        eliminated[i] = True
        for m, _ in links:
            del adjacency[m][i]
        if len(links) == 2:
            (a, ga), (b, gb) = links
            g = ga * gb / total
            adjacency[a][b] = adjacency[a].get(b, 0.0) + g
            adjacency[b][a] = adjacency[b].get(a, 0.0) + g
        queue.extend(m for m, _ in links if m not in fixed and len(adjacency[m]) <= 2)

    # core solve
    core = [i for i in range(len(names)) if not eliminated[i] and i not in fixed]
    if core:
        position = {i: k for k, i in enumerate(core)}
        matrix = np.zeros((len(core), len(core)))
        right = np.zeros(len(core))
        for k, i in enumerate(core):
            for m, g in adjacency[i].items():
                matrix[k, k] += g
                if m in fixed:
                    right[k] += g * fixed[m]
                else:
                    matrix[k, position[m]] -= g
        volts[core] = np.linalg.solve(matrix, right)

    # back substitution
    for i, linked, weights in reversed(order):
        volts[i] = sum(weight * volts[m] for m, weight in zip(linked, weights))

    current = sum(g * (vrefh - volts[index[m]]) for m, g in neighbours["vrefh"].items())
    return Ladder(dict(zip(names, volts.tolist())), len(names), len(core), current)


def _reach(neighbours, start):
    seen = {start}
    stack = [start]
    while stack:
        for m in neighbours[stack.pop()]:
            if m not in seen:
                seen.add(m)
                stack.append(m)
    return seen


def _farthest(neighbours, unit_neighbours, start):
    """The node most units away from start, where the string breaks when it is open."""
    distance = {start: 0}
    queue = deque([start])
    farthest = start
    while queue:
        node = queue.popleft()
        if distance[node] > distance[farthest]:
            farthest = node
        through = unit_neighbours.get(node, ())
        for m in neighbours[node]:
            step = distance[node] + (1 if m in through else 0)
            if step < distance.get(m, math.inf):
                distance[m] = step
                if m in through:
                    queue.append(m)
                else:
                    queue.appendleft(m)
    return farthest


# SWITCHES

def switch_points(netlist):
    """Tap-side node of each device of each row's first switch, by (row, local tap)."""
    points = {}
    for device in netlist.devices:
        for tap_side, row_side in ((device.drain, device.source), (device.source, device.drain)):
            row_match = ROW_NODE.fullmatch(base(row_side))
            tap = base(tap_side)
            tap_match = TAP_NET.fullmatch(tap)
            if not row_match or not (tap_match or tap in HELD):
                continue
            row, local = int(row_match.group(1)), int(row_match.group(2))
            if row >= ROWS or local >= ROW_TAPS:
                raise LadderError(f"{netlist.path}: {device.name} switches {tap} onto "
                                  f"{base(row_side)}, which is not a chain node of dac8's array")
            if tap != tap_net(8 * row + local):
                raise LadderError(f"{netlist.path}: {device.name} switches {tap} onto row {row} "
                                  f"M{local}, which reads {tap_net(8 * row + local)}")
            points.setdefault((row, local), []).append((device.kind, tap_side))
    # A group of eight rows may switch with one kind of device, but every switch of a group
    # has the devices that any of them has.
    for group in range(0, ROWS, GROUP_ROWS):
        rows = range(group, min(group + GROUP_ROWS, ROWS))
        used = {kind for row in rows for local in range(ROW_TAPS)
                for kind, _ in points.get((row, local), [])}
        for row in rows:
            for local in range(ROW_TAPS):
                kinds = {kind for kind, _ in points.get((row, local), [])}
                if not kinds:
                    raise LadderError(f"{netlist.path}: row {row} M{local} has no switch "
                                      f"to {tap_net(8 * row + local)}")
                for kind in sorted(used - kinds):
                    raise LadderError(f"{netlist.path}: row {row} M{local} has no {kind}fet "
                                      f"switch to {tap_net(8 * row + local)}")
    return {key: [node for _, node in found] for key, found in points.items()}


def code_taps(code):
    """(row, local tap) that REF0 and REF1 read at a code."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise LadderError(f"code {code!r} is not one of 0..{CODES - 1}")
    row = code // 8
    return (row, code + (code & 1) - 8 * row), (row, (code | 1) - 8 * row)


def model_readings(netlist, ohms, vrefh=VREFH_VOLTS, vrefl=VREFL_VOLTS):
    """Model REF0 and REF1 of every code, each the mean voltage where the switch touches the tap."""
    if not isinstance(netlist, Netlist):
        netlist = read_netlist(netlist)
    points = switch_points(netlist)
    ladder = solve(netlist, ohms, vrefh, vrefl)
    switch_volts = {}
    for key, nodes in points.items():
        for node in nodes:
            if node not in ladder.volts:
                raise LadderError(f"{netlist.path}: the switch of row {key[0]} M{key[1]} touches "
                                  f"{node}, which is not on the ladder")
        switch_volts[key] = sum(ladder.volts[node] for node in nodes) / len(nodes)
    pairs = [code_taps(code) for code in range(CODES)]
    return Readings([switch_volts[ref0] for ref0, _ in pairs],
                    [switch_volts[ref1] for _, ref1 in pairs])


def _finite(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def _volts(name, values):
    try:
        count = len(values)
    except TypeError:
        raise LadderError(f"{name} is not a list of volts") from None
    if count != CODES:
        raise LadderError(f"{name} has {count} values, not {CODES}")
    for code, value in enumerate(values):
        if not _finite(value):
            raise LadderError(f"{name} at code {code} is {value!r}, not a finite number")
    return np.array(values, dtype=float)


def worst_error(ref0, ref1, model, lsb=LSB):
    """Largest |reading - model| in LSB over all codes, with its code and output."""
    if not _finite(lsb) or lsb <= 0:
        raise LadderError(f"lsb is {lsb!r}, not a positive number")
    try:
        model_ref0, model_ref1 = model
    except (TypeError, ValueError):
        raise LadderError("model is not a pair of REF0 and REF1 lists") from None
    errors = np.abs(np.array([_volts("REF0", ref0) - _volts("model REF0", model_ref0),
                              _volts("REF1", ref1) - _volts("model REF1", model_ref1)]))

    # codes in order, REF0 before REF1 at one code, so a tie reports the first
    code, output = divmod(int(np.argmax(errors.T)), 2)
    return Worst(float(errors[output, code]) / lsb, code, ("REF0", "REF1")[output])


# EXTRACTIONS

def extraction_differences(rc, c, limit=DIFFERENCE_LSB):
    """INL and DNL of the rc and the c extraction, |rc - c| of each, and what is out of limit.

    rc and c hold inl_lsb and dnl_lsb, as dac_linearity gives them. Returns the figures by their
    printed names and a message for each difference that is limit or more; a figure that is not
    a finite number raises LadderError.
    """
    figures, faults = {}, []
    for what in ("inl", "dnl"):
        values = {}
        for name, given in (("rc", rc), ("c", c)):
            try:
                value = given[f"{what}_lsb"]
            except (KeyError, TypeError):
                raise LadderError(f"the {name} extraction gives no {what}_lsb") from None
            if not _finite(value):
                raise LadderError(f"{what.upper()} of the {name} extraction is {value!r}, not a "
                                  "finite number")
            values[name] = figures[f"{what}_{name}_lsb"] = float(value)
        difference = figures[f"{what}_difference_lsb"] = abs(values["rc"] - values["c"])
        if not difference < limit:
            faults.append(f"{what.upper()} of the rc extraction ({values['rc']:.6g} LSB) and of "
                          f"the c extraction ({values['c']:.6g} LSB) differ by {difference:.6g} "
                          f"LSB, which is not under {limit:g} LSB")
    return {key: figures[key] for key in EXTRACTION_FIGURES}, faults


def compare_extractions(rc_netlist, c_netlist, header, folder):
    """The ladder model of dac8 on its rc and its c extraction, with the same unit ohms.

    The units take the kit's nominal resistance at the corner of a command bench's header file,
    measured in folder. The rc netlist must carry wiring resistance in its string and the c
    netlist none, so that each is the extraction it is named for. Returns the figures and faults
    of extraction_differences, the unit ohms, and the solved Ladder of each netlist by name.
    """
    from measure.dac import DacError, dac_linearity

    netlists = {"rc": read_netlist(rc_netlist), "c": read_netlist(c_netlist)}
    keys = sorted({(unit.model, unit.l) for netlist in netlists.values()
                   for unit in netlist.units if not is_dummy(unit)})
    if not keys:
        raise LadderError(f"{rc_netlist} and {c_netlist} hold no unit of a string")
    ohms = kit_ohms(header, keys, folder, header_only=True)

    linearity, ladders = {}, {}
    for name, netlist in netlists.items():
        readings = model_readings(netlist, ohms)
        ladders[name] = solve(netlist, ohms)
        try:
            linearity[name] = dac_linearity(readings.ref0, readings.ref1)
        except DacError as error:
            raise LadderError(f"{netlist.path}: {error}") from error
    taps = CODES + 1
    if ladders["rc"].nodes <= taps:
        raise LadderError(f"{netlists['rc'].path}: the string is its {taps} taps alone, with no "
                          "wiring resistance, so this is not an rc extraction")
    if ladders["c"].nodes != taps:
        raise LadderError(f"{netlists['c'].path}: the string has {ladders['c'].nodes} nodes, not "
                          f"its {taps} taps alone, so this is not a c extraction")
    figures, faults = extraction_differences(linearity["rc"], linearity["c"])
    return figures, faults, ohms, ladders


def main(argv):
    """The ladder's own figures of a netlist, with the units of a sign-off run deck's corner."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.ladder NETLIST RUN_DECK")
    from measure.dac import dac_linearity

    netlist = read_netlist(argv[1])
    keys = sorted({(unit.model, unit.l) for unit in netlist.units if not is_dummy(unit)})
    ohms = kit_ohms(argv[2], keys, Path(argv[2]).parent / "ladder")
    readings = model_readings(netlist, ohms)
    figures = dac_linearity(readings.ref0, readings.ref1)
    for (model, l), value in sorted(ohms.items()):
        print(f"* {model} l={l:g}: {value:.6g} ohm")
    print(f"inl_lsb = {figures['inl_lsb']:.6g}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.6g}")
    print(f"monotonic = {figures['monotonic']}")
    print(f"string_ua = {solve(netlist, ohms).current * 1e6:.6g}")


if __name__ == "__main__":
    main(sys.argv)
