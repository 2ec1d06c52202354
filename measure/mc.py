import csv
import math
import sys
from pathlib import Path

ROWS = ("inl_mc", "dnl_mc", "monotonic_mc")


class McError(ValueError):
    pass


def values_records(path, error=McError):
    """(line, record) of each row of a values.csv that signoff wrote, after checking that the
    file and its columns row, where and value are there; error is the exception to raise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise error(f"{path}: no column {', '.join(sorted(missing))}")
        yield from enumerate(reader, 2)


def read_samples(path, samples, prefix=""):
    """{row: {sample: value}} of the mismatch rows in a values.csv that signoff sim wrote.
    The rows may carry a prefix (taps_inl_mc); the keys are the plain names."""
    found = {prefix + row: {} for row in ROWS}
    for line, record in values_records(path):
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
    return {row[len(prefix):]: values for row, values in found.items()}


def report(found):
    """Lines of the mismatch report: the worst INL and DNL, their mean and sigma over the
    samples, and each non-monotonic sample."""
    lines = [f"samples = {len(found['inl_mc'])}"]
    for row, name in (("inl_mc", "inl_lsb"), ("dnl_mc", "dnl_lsb")):
        sample, value = max(found[row].items(), key=lambda item: (item[1], -item[0]))
        lines.append(f"worst {name} = {value:.6g} at sample {sample}")
    for row, name in (("inl_mc", "inl_lsb"), ("dnl_mc", "dnl_lsb")):
        values = list(found[row].values())
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) \
            if len(values) > 1 else 0.0
        lines.append(f"{name} mean = {mean:.6g}, sigma = {sigma:.6g}")
    falling = sorted(sample for sample, value in found["monotonic_mc"].items() if value != 1)
    lines.append(f"non-monotonic samples = {len(falling)}")
    lines += [f"non-monotonic at sample {sample}" for sample in falling]
    return lines


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 -m measure.mc VALUES.csv SAMPLES [ROW_PREFIX]")
    try:
        samples = int(argv[2])
    except ValueError:
        raise SystemExit(f"mc: '{argv[2]}' is not a sample count") from None
    prefix = argv[3] if len(argv) == 4 else ""
    print("\n".join(report(read_samples(argv[1], samples, prefix))))


if __name__ == "__main__":
    main(sys.argv)
