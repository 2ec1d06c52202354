import math
from pathlib import Path


class RawError(ValueError):
    pass


def read(path):
    """Return {plot name: {vector name: [values]}} from an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawError(f"{path}: not an ASCII raw file") from error
    plots = {}
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        name, vectors, index = _plot(lines, index, path)
        if name in plots:
            raise RawError(f"{path}: two plots are named '{name}'")
        plots[name] = vectors
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def _plot(lines, index, path):
    header = {}
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise RawError(f"{path}:{index + 1}: expected a 'key: value' header line")
        header[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawError(f"{path}: header line '{key}:' is missing")
    name = header["Plotname"]
    if "complex" in header["Flags"]:
        raise RawError(f"{path}: complex plot '{name}' is not read here")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise RawError(f"{path}: bad count in plot '{name}'") from error
    if count < 1 or points < 1:
        raise RawError(f"{path}: plot '{name}' is empty")
    index += 1
    names = []
    for offset in range(count):
        fields = lines[index + offset].split() if index + offset < len(lines) else []
        if len(fields) < 3 or fields[0] != str(offset):
            raise RawError(f"{path}:{index + offset + 1}: bad variable line")
        names.append(fields[1].lower())
    index += count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{path}:{index + 1}: expected 'Values:'")
    index += 1
    values = [[] for _ in names]
    for point in range(points):
        # ngspice puts a blank line between the points of a sweep
        while point > 0 and index < len(lines) and not lines[index].strip():
            index += 1
        for offset in range(count):
            if index >= len(lines):
                raise RawError(f"{path}: plot '{name}' ends early")
            fields = lines[index].split()
            if offset == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}:{index + 1}: bad point line")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}:{index + 1}: bad value line")
                text = fields[0]
            try:
                value = float(text)
            except ValueError as error:
                raise RawError(f"{path}:{index + 1}: '{text}' is not a number") from error
            if not math.isfinite(value):
                raise RawError(f"{path}:{index + 1}: value is not finite")
            values[offset].append(value)
            index += 1
    return name, dict(zip(names, values)), index
