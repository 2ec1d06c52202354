import shutil
import struct
import subprocess
from pathlib import Path

DATE = "Date: Wed Dec 23 08:00:00  2026"
COMMAND = "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970"
CASES = Path(__file__).parent / "cases"


def header(plotname, names, points, title):
    lines = [f"Title: {title}", DATE, COMMAND, f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    return lines


def raw_text(plotname, vectors, title="* case", points=None):
    """One plot in ngspice's ASCII layout, with a blank line after each point as ngspice writes."""
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = header(plotname, names, count if points is None else points, title)
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{float(vectors[names[0]][point]):.15e}")
        lines += [f"\t{float(vectors[name][point]):.15e}" for name in names[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def raw_bytes(plotname, vectors, title="* case", points=None):
    """One plot in ngspice's binary layout: the text header, then doubles point by point."""
    names = list(vectors)
    count = len(vectors[names[0]])
    text = "\n".join(header(plotname, names, count if points is None else points, title) + ["Binary:"])
    values = [float(vectors[name][point]) for point in range(count) for name in names]
    return (text + "\n").encode() + struct.pack(f"<{len(values)}d", *values)


def write_raw(path, plotname, vectors, binary=False, **options):
    if binary:
        path.write_bytes(raw_bytes(plotname, vectors, **options))
    else:
        path.write_text(raw_text(plotname, vectors, **options))
    return path


def run_case(deck, folder):
    """Run a deck of tests/cases in folder with ngspice; the run must succeed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / deck, folder)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
