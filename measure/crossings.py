import math
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ("dc", "step", "powerup")
CORNERS = ("ss_1v62_85c", "tt_1v62_85c", "ff_1v98_85c", "ss_lv_reslow", "ff_lv_reshigh", "ss_1v98_m40c")
# the row whose limit a bench's figure is held to: the step is the settle bench's figure
LIMIT_BENCH = {"dc": "dc", "step": "settle"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class CrossingsError(ValueError):
    pass


def limits(path):
    """{(bench, figure): (row, min, max)} of the binding rows of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None
    found = {}
    for row in table.get("spec", []):
        if row.get("stretch") or row.get("samples") or "." not in row.get("figure", ""):
            continue
        bench, figure = row["figure"].split(".", 1)
        found[(bench, figure)] = (row["name"], row.get("min"), row.get("max"))
    if not found:
        raise CrossingsError(f"{path}: no binding row")
    return found


def figures(folder, bench, corner):
    """{name: value} printed by one run of signoff sim: its deck's and its post's lines."""
    run = Path(folder) / bench / corner / "spec" / bench / corner
    logs = [run / "run.log", run / "post.log"]
    if not logs[0].is_file():
        raise CrossingsError(f"{run}: no run.log")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CrossingsError(f"{log}: '{line}' is not a number") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{log}: '{line}' is not finite")
            found[match.group(1)] = value
    return found


def judge(bench, figure, value, rows):
    """(limit text, status) of a figure against its row: met, missed or reported."""
    key = (LIMIT_BENCH.get(bench), figure)
    if key not in rows:
        return "", "reported"
    name, low, high = rows[key]
    if high is not None and value > high:
        return f"at most {high:g} ({name})", "missed"
    if low is not None and value < low:
        return f"at least {low:g} ({name})", "missed"
    bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
    return f"{bound} ({name})", "met"


def report(folder, rows, expected):
    """CSV lines: every figure of every run, then the worst corner of each figure, the
    greatest where the row has a max or no limit, the least where it has a min."""
    lines = ["bench,corner,figure,value,limit,status"]
    worst = {}
    for bench, wanted in expected.items():
        for corner in CORNERS:
            found = figures(folder, bench, corner)
            missing = [name for name in wanted if name not in found]
            if missing:
                raise CrossingsError(f"{bench} at {corner}: no {', '.join(missing)}")
            for name in wanted:
                value = found[name]
                limit, status = judge(bench, name, value, rows)
                lines.append(f"{bench},{corner},{name},{value:.6g},{limit},{status}")
                low = rows.get((LIMIT_BENCH.get(bench), name), (None, None, None))[1]
                least = low is not None and rows[(LIMIT_BENCH[bench], name)][2] is None
                held = worst.get((bench, name))
                if held is None or (value < held[1] if least else value > held[1]):
                    worst[(bench, name)] = (corner, value, limit, status)
    for (bench, name), (corner, value, limit, status) in worst.items():
        lines.append(f"worst,{bench},{name},{value:.6g},{corner},{limit},{status}")
    return lines


EXPECTED = {
    "dc": ["inl_lsb", "dnl_lsb", "monotonic", "model_error_lsb", "string_ua"],
    "step": ["settle_ns"],
    "powerup": ["vrefh_ua_before", "vrefh_ua_peak", "vdd_before_v", "vrefh_ua_after"],
}


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.crossings FOLDER LIMITS.toml")
    try:
        lines = report(argv[1], limits(argv[2]), EXPECTED)
    except CrossingsError as error:
        raise SystemExit(f"crossings: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
