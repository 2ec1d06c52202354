import re
import sys
from pathlib import Path

LINES = ["b", "nb", "s", "ns", "a", "na", "a0", "a1", "dl3", "ndl3", "dl4", "ndl4", "dl5", "ndl5",
         "dl6", "ndl6", "dl7", "ndl7"]
LIMIT_NS = 2.0
MEASURE = re.compile(r"^(rise|fall)_(\w+)\s*=\s*(\S+)", re.M)


class EdgeError(ValueError):
    pass


def read_log(path):
    """Rise and fall times in ns of every line in one ngspice log, as {line: (rise, fall)}."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such log")
    text = path.read_text()
    if re.search(r"^Error|measure .* failed|^\w+\s*=\s*failed", text, re.M | re.I):
        raise EdgeError(f"{path}: ngspice reports an error or a failed measure")
    found = {}
    for kind, line, value in MEASURE.findall(text):
        try:
            seconds = float(value)
        except ValueError:
            raise EdgeError(f"{path}: {kind}_{line} = {value} is not a number") from None
        if not seconds > 0:
            raise EdgeError(f"{path}: {kind}_{line} = {value} is not a positive time")
        found.setdefault(line, {})[kind] = seconds * 1e9
    missing = [f"{kind}_{line}" for line in LINES for kind in ("rise", "fall")
               if kind not in found.get(line, {})]
    if missing:
        raise EdgeError(f"{path}: no {', '.join(missing)}")
    return {line: (found[line]["rise"], found[line]["fall"]) for line in LINES}


def worst(edges_by_corner):
    """The slowest edge over corners and lines: (ns, corner, line, rise or fall)."""
    slowest = None
    for corner, edges in edges_by_corner.items():
        for line, pair in edges.items():
            for kind, value in zip(("rise", "fall"), pair):
                if slowest is None or value > slowest[0]:
                    slowest = (value, corner, line, kind)
    if slowest is None:
        raise EdgeError("no edges to judge")
    return slowest


def main(argv):
    if len(argv) < 2:
        raise SystemExit("edges: give the folder that holds edges_CORNER.log")
    folder = Path(argv[1])
    logs = sorted(folder.glob("edges_*.log"))
    if not logs:
        raise SystemExit(f"edges: no edges_*.log in {folder}")
    try:
        edges = {log.stem[len("edges_"):]: read_log(log) for log in logs}
        slowest = worst(edges)
    except EdgeError as error:
        raise SystemExit(f"edges: {error}") from None
    corners = list(edges)
    print("line    " + "".join(f"{corner:>14}" for corner in corners))
    for line in LINES:
        cells = "".join(f" {edges[corner][line][0]:6.2f} /{edges[corner][line][1]:5.2f}"
                        for corner in corners)
        print(f"{line:8}{cells}")
    value, corner, line, kind = slowest
    print(f"slowest_edge_ns = {value:.3f}  ({kind} of {line.upper()} at {corner})")
    if value >= LIMIT_NS:
        raise SystemExit(f"edges: {kind} of {line.upper()} at {corner} takes {value:.3f} ns, "
                         f"not under {LIMIT_NS} ns")


if __name__ == "__main__":
    main(sys.argv)
