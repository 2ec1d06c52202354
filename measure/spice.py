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
