import csv
import math
import re
import sys
from pathlib import Path

from measure.dac8_dc import REPORT_COLUMNS, digest
from measure.dac8_dc_short import read_codes
from measure.mc import values_records


class ReportError(ValueError):
    pass


CODE_COLUMNS = ("inl_code", "dnl_code_low", "dnl_code_high", "model_code", "string_code")

# report figure: (specification row of the short form, sense in which a reading is worse)
FIGURES = {
    "inl_lsb": ("inl", "max"),
    "dnl_lsb": ("dnl", "max"),
    "monotonic": ("monotonic", "min"),
    "model_error_lsb": ("model_agreement", "max"),
    "string_ua": ("string_current", "max"),
}


def read_report(path):
    """{corner: record} of the full-form report, every figure a float and every code an int."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no full-form report")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in REPORT_COLUMNS if column not in (reader.fieldnames or ())]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)}")
    corners = {}
    for number, record in enumerate(reader, 2):
        if None in record or None in record.values():
            raise ReportError(f"{path}: line {number} has not {len(REPORT_COLUMNS)} fields")
        corner = record["corner"]
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} comes twice")
        for column in CODE_COLUMNS:
            text = record[column]
            if not re.fullmatch(r"[0-9]+", text) or int(text) > 255:
                raise ReportError(f"{path}: {column} of {corner} is '{text}', not a code")
            record[column] = int(text)
        for column in FIGURES:
            try:
                value = float(record[column])
            except ValueError:
                raise ReportError(f"{path}: {column} of {corner} is '{record[column]}', "
                                  "not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: {column} of {corner} is not finite")
            record[column] = value
        if not re.fullmatch(r"[0-9a-f]{64}", record["netlist_sha256"]):
            raise ReportError(f"{path}: the netlist digest of {corner} is not a SHA-256")
        corners[corner] = record
    if not corners:
        raise ReportError(f"{path}: no corner")
    return corners


def check_netlist(report, netlist):
    """The report was made on this extracted netlist."""
    found = digest(netlist)
    for corner, record in report.items():
        if record["netlist_sha256"] != found:
            raise ReportError(f"the full-form report of {corner} was made on netlist "
                              f"{record['netlist_sha256'][:12]}, and {netlist} is {found[:12]}; "
                              "run make dc and make dc-short again")


def check_codes(report, codes):
    """The short form sweeps every code that sets a figure of the report."""
    swept = set(codes)
    lacking = sorted({(record[column], corner, column) for corner, record in report.items()
                      for column in CODE_COLUMNS if record[column] not in swept})
    if lacking:
        named = ", ".join(f"{code} ({column} of {corner})" for code, corner, column in lacking)
        raise ReportError(f"the short form lacks code {named} of the full-form report")


def read_values(path):
    """{(row, corner): value} of the nominal runs in a values.csv that signoff wrote."""
    values = {}
    for number, record in values_records(path, ReportError):
        if " sample " in record["where"]:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: value is not finite")
        values[(record["row"], record["where"])] = value
    return values


def check_bound(report, values):
    """The short form reads no better than the full form at any corner of the report.
    Returns the lines of the comparison."""
    lines = []
    for corner, record in report.items():
        for figure, (row, sense) in FIGURES.items():
            if (row, corner) not in values:
                raise ReportError(f"the short form gives no {row} at {corner}")
            short, full = values[(row, corner)], record[figure]
            better = short < full if sense == "max" else short > full
            if better:
                raise ReportError(f"the short form reads {row} = {short:g} at {corner}, better "
                                  f"than the full form's {full:g}")
            lines.append(f"{corner} {row}: short form {short:g}, full form {full:g}")
    return lines


def main(argv):
    if len(argv) < 4 or argv[1] not in ("netlist", "bound"):
        raise SystemExit("dc_report netlist REPORT CODES NETLIST | dc_report bound REPORT VALUES")
    report = read_report(argv[2])
    if argv[1] == "netlist":
        if len(argv) != 5:
            raise SystemExit("dc_report netlist: give the report, the code list and the netlist")
        check_codes(report, read_codes(argv[3]))
        check_netlist(report, argv[4])
        print(f"dc report: made on {argv[4]}, and the short form sweeps every code it names")
        return
    for line in check_bound(report, read_values(argv[3])):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        raise SystemExit(f"dc_report: {error}")
