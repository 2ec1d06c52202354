import csv
import math
import sys
from pathlib import Path

ROWS = ("inl_mc", "dnl_mc", "monotonic_mc")


class McError(ValueError):
    pass


def read_samples(path, samples):
    """{row: {sample: value}} of the mismatch rows in a values.csv that signoff sim wrote."""
    path = Path(path)
    if not path.is_file():
        raise McError(f"{path}: no such values file")
    found = {row: {} for row in ROWS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise McError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, 2):
            if record["row"] not in found:
                continue
            corner, _, sample = record["where"].partition(" sample ")
            if not sample.isdigit():
                raise McError(f"{path}:{line}: '{record['where']}' names no sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise McError(f"{path}:{line}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise McError(f"{path}:{line}: value is not finite")
            if int(sample) in found[record["row"]]:
                raise McError(f"{path}:{line}: sample {sample} of {record['row']} comes twice")
            found[record["row"]][int(sample)] = value
    for row, values in found.items():
        if len(values) != samples:
            raise McError(f"{path}: {row} has {len(values)} samples, not {samples}")
    return found


def report(found):
    """Lines of the mismatch report: the worst INL and DNL and each non-monotonic sample."""
    lines = [f"samples = {len(found['inl_mc'])}"]
    for row, name in (("inl_mc", "inl_lsb"), ("dnl_mc", "dnl_lsb")):
        sample, value = max(found[row].items(), key=lambda item: (item[1], -item[0]))
        lines.append(f"worst {name} = {value:.6g} at sample {sample}")
    falling = sorted(sample for sample, value in found["monotonic_mc"].items() if value != 1)
    lines.append(f"non-monotonic samples = {len(falling)}")
    lines += [f"non-monotonic at sample {sample}" for sample in falling]
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.mc VALUES.csv SAMPLES")
    try:
        samples = int(argv[2])
    except ValueError:
        raise SystemExit(f"mc: '{argv[2]}' is not a sample count") from None
    print("\n".join(report(read_samples(argv[1], samples))))


if __name__ == "__main__":
    main(sys.argv)
