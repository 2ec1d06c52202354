from pathlib import Path


def logical_lines(path, text, error=ValueError):
    """[line number, line] of each statement of a SPICE text, continuations joined.

    Comment lines and ';' comments are dropped. A continuation with nothing before it raises
    error.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise error(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def read_statements(path, error=ValueError):
    """logical_lines of a netlist file. A missing or unreadable file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: cannot be read ({reason})") from reason
    return logical_lines(path, text, error)
