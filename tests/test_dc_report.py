import hashlib
import re
from pathlib import Path

import pytest

from measure import ladder
from measure.dac8_dc import REPORT_COLUMNS, DcError, report
from measure.dac8_dc_short import read_codes
from measure.dc_report import (ReportError, check_bound, check_codes, check_netlist, main, read_report,
                               read_values)
from raw_cases import write_raw
from test_dac8_dc import ideal_readings
from tests.test_ladder import UNIT, dac_netlist

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "benches/dc/full_report.csv"
NETLIST = b".subckt dac8 VREFH VREFL\n.ends dac8\n"
DIGEST = hashlib.sha256(NETLIST).hexdigest()
LSB = 1.4 / 256

# report figure: its row in values.csv
ROWS = {"inl_lsb": "inl", "dnl_lsb": "dnl", "monotonic": "monotonic",
        "model_error_lsb": "model_agreement", "string_ua": "string_current"}


def report_row(corner="tt", **changes):
    row = {"corner": corner, "inl_lsb": "0.233414", "inl_code": "248", "dnl_lsb": "0.124677",
           "dnl_code_low": "247", "dnl_code_high": "248", "monotonic": "1",
           "model_error_lsb": "0.123672", "model_code": "248", "string_ua": "33.4196",
           "string_code": "255", "netlist_sha256": DIGEST}
    row.update(changes)
    return row


def write_report(path, rows, columns=REPORT_COLUMNS):
    lines = ["# by hand", ",".join(columns)] + [",".join(row[c] for c in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def values_csv(path, rows, changes=None, extra=()):
    """values.csv with each row's figures as the short form's nominal values, changes
    {(row, corner): value} put over them."""
    values = {(ROWS[figure], row["corner"]): row[figure] for row in rows for figure in ROWS}
    values.update(changes or {})
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{corner},{value},LSB,layout" for (name, corner), value in values.items()
              if value is not None]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


# READING THE REPORT

def test_committed_report():
    corners = read_report(COMMITTED)
    assert list(corners) == ["tt", "ss_lv", "ss_hv", "ff_lv", "ff_hv"]
    assert corners["ff_lv"]["inl_lsb"] == 0.0711464 and corners["ff_lv"]["inl_code"] == 219
    assert corners["ss_lv"]["monotonic"] == 1.0


@pytest.mark.parametrize("column", REPORT_COLUMNS)
def test_report_lacking_a_column(tmp_path, column):
    columns = [each for each in REPORT_COLUMNS if each != column]
    path = write_report(tmp_path / "report.csv", [report_row()], columns)
    with pytest.raises(ReportError, match=f"no column {column}"):
        read_report(path)


@pytest.mark.parametrize("changes, message", [
    ({"inl_lsb": "0.2x"}, "inl_lsb of ss_lv is '0.2x', not a number"),
    ({"string_ua": ""}, "string_ua of ss_lv is '', not a number"),
    ({"dnl_lsb": "nan"}, "dnl_lsb of ss_lv is not finite"),
    ({"model_error_lsb": "inf"}, "model_error_lsb of ss_lv is not finite"),
    ({"model_code": "300"}, "model_code of ss_lv is '300', not a code"),
    ({"inl_code": "256"}, "inl_code of ss_lv is '256', not a code"),
    ({"string_code": "-1"}, "string_code of ss_lv is '-1', not a code"),
    ({"dnl_code_low": "24.0"}, "dnl_code_low of ss_lv is '24.0', not a code"),
    ({"netlist_sha256": DIGEST[:-1]}, "digest of ss_lv is not a SHA-256"),
    ({"netlist_sha256": DIGEST + "0"}, "digest of ss_lv is not a SHA-256"),
    ({"netlist_sha256": ""}, "digest of ss_lv is not a SHA-256"),
    ({"netlist_sha256": DIGEST + ",1"}, "line 3 has not 12 fields"),
], ids=["garbled", "empty", "nan", "inf", "code_300", "code_256", "negative_code", "decimal_code",
        "digest_short", "digest_long", "no_digest", "extra_field"])
def test_report_refused(tmp_path, changes, message):
    path = write_report(tmp_path / "report.csv", [report_row(), report_row("ss_lv", **changes)])
    with pytest.raises(ReportError, match=message):
        read_report(path)


def test_report_line_short_of_a_field(tmp_path):
    path = write_report(tmp_path / "report.csv", [report_row()])
    path.write_text(path.read_text().replace(f",{DIGEST}", ""))
    with pytest.raises(ReportError, match="line 2 has not 12 fields"):
        read_report(path)


def test_report_digest_not_hex(tmp_path):
    path = write_report(tmp_path / "report.csv", [report_row(netlist_sha256="z" * 64)])
    with pytest.raises(ReportError, match="not a SHA-256"):
        read_report(path)


def test_report_code_digit_of_another_script(tmp_path):
    path = write_report(tmp_path / "report.csv", [report_row(inl_code="\u0663")])
    with pytest.raises(ReportError, match="not a code"):
        read_report(path)


def test_report_corner_twice(tmp_path):
    path = write_report(tmp_path / "report.csv", [report_row(), report_row("ss_lv"), report_row()])
    with pytest.raises(ReportError, match="corner tt comes twice"):
        read_report(path)


def test_report_of_no_corner(tmp_path):
    with pytest.raises(ReportError, match="no corner"):
        read_report(write_report(tmp_path / "report.csv", []))


@pytest.mark.parametrize("text", ["", "# only a comment\n"], ids=["empty", "comment"])
def test_report_of_no_header(tmp_path, text):
    path = tmp_path / "report.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match="no column corner"):
        read_report(path)


def test_report_missing(tmp_path):
    with pytest.raises(ReportError, match="no full-form report"):
        read_report(tmp_path / "none.csv")


# NETLIST

def netlist_and_report(tmp_path, digests):
    netlist = tmp_path / "dac8.spice"
    netlist.write_bytes(NETLIST)
    rows = [report_row(corner, netlist_sha256=digest) for corner, digest in zip(("tt", "ff_lv"), digests)]
    return netlist, read_report(write_report(tmp_path / "report.csv", rows))


def test_netlist_of_the_report(tmp_path):
    check_netlist(*reversed(netlist_and_report(tmp_path, [DIGEST, DIGEST])))


@pytest.mark.parametrize("digests, corner", [
    ([DIGEST, "0" * 64], "ff_lv"),
    (["0" * 64, DIGEST], "tt"),
])
def test_stale_corner_either_order(tmp_path, digests, corner):
    netlist, corners = netlist_and_report(tmp_path, digests)
    with pytest.raises(ReportError, match=f"report of {corner} was made on netlist 000000000000"):
        check_netlist(corners, netlist)


def test_netlist_one_byte_changed(tmp_path):
    netlist, corners = netlist_and_report(tmp_path, [DIGEST, DIGEST])
    netlist.write_bytes(NETLIST.replace(b"VREFL", b"VREFM"))
    with pytest.raises(ReportError, match="run make dc and make dc-short again"):
        check_netlist(corners, netlist)


def test_netlist_missing(tmp_path):
    netlist, corners = netlist_and_report(tmp_path, [DIGEST, DIGEST])
    netlist.unlink()
    with pytest.raises(DcError, match="no such netlist"):
        check_netlist(corners, netlist)


# CODES

def test_committed_code_list_holds_every_report_code():
    check_codes(read_report(COMMITTED), read_codes(ROOT / "benches/dac8_dc_short.codes"))


@pytest.mark.parametrize("code, named", [
    (136, "136 (inl_code of ss_lv)"),
    (191, "191 (dnl_code_low of ff_hv), 191 (dnl_code_low of ss_hv), 191 (dnl_code_low of ss_lv), "
          "191 (dnl_code_low of tt)"),
    (252, "252 (string_code of ff_hv), 252 (string_code of ss_hv), 252 (string_code of ss_lv), "
          "252 (string_code of tt)"),
    (219, "219 (inl_code of ff_lv)"),
    (255, "255 (model_code of ff_lv), 255 (string_code of ff_lv)"),
])
def test_code_list_lacking_a_report_code(code, named):
    codes = [each for each in read_codes(ROOT / "benches/dac8_dc_short.codes") if each != code]
    with pytest.raises(ReportError, match=f"lacks code {re.escape(named)} of the full-form report"):
        check_codes(read_report(COMMITTED), codes)


# BOUND

@pytest.fixture
def two_corners(tmp_path):
    rows = [report_row("tt", monotonic="0"), report_row("ff_lv")]
    return rows, read_report(write_report(tmp_path / "report.csv", rows))


def test_short_equal_to_full(tmp_path, two_corners):
    rows, corners = two_corners
    lines = check_bound(corners, read_values(values_csv(tmp_path / "values.csv", rows)))
    assert len(lines) == 10
    assert "ff_lv inl: short form 0.233414, full form 0.233414" in lines


@pytest.mark.parametrize("corner", ["tt", "ff_lv"])
@pytest.mark.parametrize("row, below, above", [
    ("inl", "0.233413", "0.233415"),
    ("dnl", "0.124676", "0.124678"),
    ("model_agreement", "0.123671", "0.123673"),
    ("string_current", "33.4195", "33.4197"),
])
def test_short_just_below_full(tmp_path, two_corners, corner, row, below, above):
    rows, corners = two_corners
    passing = read_values(values_csv(tmp_path / "values.csv", rows, {(row, corner): above}))
    check_bound(corners, passing)
    failing = read_values(values_csv(tmp_path / "values.csv", rows, {(row, corner): below}))
    with pytest.raises(ReportError, match=f"reads {row} = {below} at {corner}, better"):
        check_bound(corners, failing)


def test_monotonic_short_above_full(tmp_path, two_corners):
    rows, corners = two_corners
    values = read_values(values_csv(tmp_path / "values.csv", rows, {("monotonic", "tt"): "1"}))
    with pytest.raises(ReportError, match="reads monotonic = 1 at tt, better than the full form's 0"):
        check_bound(corners, values)


def test_monotonic_short_below_full(tmp_path, two_corners):
    rows, corners = two_corners
    values = read_values(values_csv(tmp_path / "values.csv", rows, {("monotonic", "ff_lv"): "0"}))
    check_bound(corners, values)


@pytest.mark.parametrize("row, corner", [("inl", "tt"), ("string_current", "ff_lv")])
def test_short_value_missing(tmp_path, two_corners, row, corner):
    rows, corners = two_corners
    values = read_values(values_csv(tmp_path / "values.csv", rows, {(row, corner): None}))
    with pytest.raises(ReportError, match=f"gives no {row} at {corner}"):
        check_bound(corners, values)


def test_samples_ignored(tmp_path, two_corners):
    rows, corners = two_corners
    samples = ["inl,tt sample 10001,0.001,LSB,layout", "monotonic,tt sample 10001,2,,layout",
               "dnl,ff_lv sample 10002,garbled,LSB,layout"]
    values = read_values(values_csv(tmp_path / "values.csv", rows, extra=samples))
    assert ("inl", "tt sample 10001") not in values
    check_bound(corners, values)


@pytest.mark.parametrize("text, message", [
    ("row,where,unit\ninl,tt,LSB\n", "no column value"),
    ("", "no column"),
    ("row,where,value\ninl,tt,0.2x\n", "'0.2x' is not a number"),
    ("row,where,value\ninl,tt\n", "'None' is not a number"),
    ("row,where,value\ninl,tt,nan\n", "value is not finite"),
], ids=["no_value_column", "empty", "garbled", "short_line", "nan"])
def test_values_refused(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(ReportError, match="no such values file"):
        read_values(tmp_path / "values.csv")


def test_main_bound(tmp_path, capsys, two_corners):
    rows, _ = two_corners
    main(["dc_report", "bound", str(tmp_path / "report.csv"), str(values_csv(tmp_path / "values.csv", rows))])
    assert len(capsys.readouterr().out.splitlines()) == 10


def test_main_netlist(tmp_path, capsys):
    netlist, _ = netlist_and_report(tmp_path, [DIGEST, DIGEST])
    codes = tmp_path / "short.codes"
    codes.write_text("0\n247\n248\n255\n")
    main(["dc_report", "netlist", str(tmp_path / "report.csv"), str(codes), str(netlist)])
    assert "sweeps every code it names" in capsys.readouterr().out


# THE FULL-FORM REPORT OF MAKE DC
# Corner a reads its worst at code 40 and draws most current at code 100; corner b at codes
# 201 and 200. Each corner holds the smaller of the two as well. The ladder's steps are a
# little short of one LSB, so a reading shifted down sets its DNL on the step into it alone.

CORNERS = {
    "a": ([("REF0", 40, -0.3), ("REF1", 201, 0.2)], {100: 260.0, 200: 250.0}),
    "b": ([("REF0", 40, -0.2), ("REF1", 201, -0.4)], {100: 250.0, 200: 260.0}),
}
EXPECTED = {
    "a": {"inl_code": 40, "dnl_code_low": 39, "dnl_code_high": 40, "model_code": 40, "string_code": 100},
    "b": {"inl_code": 201, "dnl_code_low": 200, "dnl_code_high": 201, "model_code": 201, "string_code": 200},
}


@pytest.fixture
def fixed_units(monkeypatch):
    monkeypatch.setattr(ladder, "kit_ohms", lambda run_deck, keys, folder: {(UNIT, 1): 1000.0})


def make_dc_folder(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "dac8.spice").write_bytes(NETLIST)
    for corner, (shifts, peaks) in CORNERS.items():
        folder = tmp_path / "spec" / "dc" / corner
        folder.mkdir(parents=True)
        ref0, ref1 = ideal_readings(folder)
        for output, code, error in shifts:
            {"REF0": ref0, "REF1": ref1}[output][code] += error * LSB
        string = [-peaks.get(code, 240.0) * 1e-6 for code in range(256)]
        write_raw(folder / "dc.raw", "DC transfer characteristic",
                  {"v(code)": list(range(256)), "v(ref0)": ref0, "v(ref1)": ref1, "i(vrefh)": string})
        (folder / "run.sp").write_text("* run at nokit\n.include cells.spice\n")
        dac_netlist(folder / "cells.spice")
    return tmp_path


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_report_of_corners_either_order(tmp_path, fixed_units, order):
    text = report(make_dc_folder(tmp_path), order)
    path = tmp_path / "report.csv"
    path.write_text(text)
    corners = read_report(path)
    assert list(corners) == order
    for corner in order:
        record = corners[corner]
        assert {column: record[column] for column in EXPECTED[corner]} == EXPECTED[corner]
        worst = 0.3 if corner == "a" else 0.4
        assert record["inl_lsb"] == pytest.approx(worst, abs=0.02)
        assert record["dnl_lsb"] == pytest.approx(worst, abs=0.02)
        assert record["model_error_lsb"] == pytest.approx(worst, abs=1e-4)
        assert record["string_ua"] == 260.0 and record["monotonic"] == 1
        assert record["netlist_sha256"] == DIGEST


def test_report_of_a_corner_not_run(tmp_path, fixed_units):
    with pytest.raises(DcError, match="no run of corner c"):
        report(make_dc_folder(tmp_path), ["a", "c"])
