import sys
from pathlib import Path

import numpy as np

from measure.dac import code_taps

COLUMNS = ["v-sweep", "i(varray)", "i(vtop_array)", "i(vtree)", "i(vtop_tree)", "i(vroot)", "i(vunit)"]
# with a design table (gen_study.tcl, STUDY_DESIGN): one switch of each stage and group
DESIGN_STAGES = {"array": 4, "array2": 4, "tree3": 4, "tree4": 4, "tree5": 4, "root6": 4, "root7": 2}
DESIGN_COLUMNS = (["v-sweep"] + [f"i(v{stage}_{group})" for stage, count in DESIGN_STAGES.items()
                                 for group in range(count)] + ["i(vunit)"])
TAPS = 257
DROP_V = 1e-3
TOP_ROW = 24
LOCKED = ["tt", "ss_lv", "ss_hv", "ff_lv", "ff_hv"]


class TargetError(ValueError):
    pass


def read_ron(path):
    """Resistance in ohm of each column at each of the 257 tap voltages."""
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"{path}: no ron table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] not in (COLUMNS, DESIGN_COLUMNS):
        raise TargetError(f"{path}: the header is neither {' '.join(COLUMNS)} nor a design table's")
    columns = lines[0]
    try:
        table = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise TargetError(f"{path}: a value is not a number ({error})") from error
    if table.ndim != 2 or table.shape != (TAPS, len(columns)):
        raise TargetError(f"{path}: {len(lines) - 1} rows of {len(columns)} values, not {TAPS}")
    expected = 0.2 + 1.4 * np.arange(TAPS) / 256
    if not np.allclose(table[:, 0], expected, atol=1e-6):
        raise TargetError(f"{path}: the sweep is not the 257 tap voltages")
    currents = table[:, 1:]
    if not np.all(np.isfinite(currents)) or np.any(currents == 0):
        raise TargetError(f"{path}: a current is zero or not finite")
    ohms = DROP_V / np.abs(currents)
    return {name[3:-1]: ohms[:, index] for index, name in enumerate(columns[1:])}


def paths(ron):
    """Path resistance in ohm, shape (256 codes, 2 outputs): the string's Thevenin
    resistance at the tap, the two switches of the array stage, the three of the 3-bit tree
    and the two of the 2-bit tree, each at the tap's voltage."""
    unit = ron["unit"]
    result = np.zeros((256, 2))
    for code in range(256):
        row = code >> 3
        group = code >> 6
        if "array_0" in ron:
            # a design table: each stage's switch of the code's group, the last level's of its half
            stages = [f"{stage}_{group}" for stage in ("array", "array2", "tree3", "tree4", "tree5", "root6")]
            stages.append(f"root7_{group >> 1}")
        else:
            array = "top_array" if row >= TOP_ROW else "array"
            tree = "top_tree" if (row | 7) >= TOP_ROW else "tree"
            stages = [array, array, tree, tree, tree, "root", "root"]
        for output, tap in enumerate(code_taps(code)):
            # the string above and below the tap in parallel; the unit at the tap's voltage
            thevenin = unit[tap] * tap * (256 - tap) / 256
            result[code, output] = thevenin + sum(ron[stage][tap] for stage in stages)
    return result


def slowest(table):
    """(code, output) of the largest path; the lower code on a tie."""
    index = int(np.argmax(table.max(axis=1)))
    return index, int(np.argmax(table[index]))


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m measure.settle_targets FOLDER [CORNER ...]")
    folder = Path(argv[1])
    corners = argv[2:] or LOCKED
    lines = []
    try:
        for corner in corners:
            table = paths(read_ron(folder / f"ron_{corner}.txt"))
            code, output = slowest(table)
            lines.append(f"slowest,{corner},{code},REF{output},{table[code, output] / 1e3:.2f}")
    except TargetError as error:
        raise SystemExit(f"settle_targets: {error}")
    print("kind,corner,code,output,kohm")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
