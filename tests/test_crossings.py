from pathlib import Path

import pytest

from measure.crossings import CORNERS, CrossingsError, figures, judge, limits, report

ROOT = Path(__file__).resolve().parent.parent
ROWS = {("dc", "inl_lsb"): ("inl", None, 0.5), ("dc", "monotonic"): ("monotonic", 1, None),
        ("settle", "settle_ns"): ("settling", None, 250)}


def write_run(folder, bench, corner, run_log="", post_log=None):
    run = folder / bench / corner / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)


def write_all(folder, bench, name, values):
    for corner, value in zip(CORNERS, values):
        write_run(folder, bench, corner, f"Total iterations = 10\n{name} = {value}\n")


def test_locked_limits_give_the_binding_rows():
    rows = limits(ROOT / "signoff/dac8.limits.toml")
    assert rows[("dc", "inl_lsb")] == ("inl", None, 0.5)
    assert rows[("settle", "settle_ns")] == ("settling", None, 250)
    assert rows[("dc", "monotonic")] == ("monotonic", 1, None)
    assert ("dc", "dnl_lsb") in rows and rows[("dc", "dnl_lsb")][0] == "dnl"


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(CrossingsError, match="no limits file"):
        limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'inl'\n")
    with pytest.raises(CrossingsError):
        limits(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'analog'\n")
    with pytest.raises(CrossingsError, match="no binding row"):
        limits(empty)


def test_a_step_just_past_the_settling_limit_misses():
    assert judge("step", "settle_ns", 250.01, ROWS)[1] == "missed"
    assert judge("step", "settle_ns", 249.99, ROWS)[1] == "met"


def test_a_min_row_just_under_its_limit_misses():
    assert judge("dc", "monotonic", 0.99, ROWS)[1] == "missed"
    assert judge("dc", "monotonic", 1.0, ROWS)[1] == "met"


def test_a_figure_without_a_row_is_reported():
    assert judge("powerup", "vrefh_ua_before", 1e6, ROWS) == ("", "reported")


WORST_CASES = [
    ("step", "settle_ns", [210.0, 280.4, 230.0, 190.0, 240.0, 245.0], 280.4, "at most 250 (settling),missed"),
    ("dc", "monotonic", [1, 1, 0, 1, 1, 1], 0, "at least 1 (monotonic),missed"),
    ("powerup", "vrefh_ua_before", [132.0, 144.1, 120.0, 100.0, 150.5, 141.0], 150.5, ",reported"),
]


# the greatest for a max row or a figure without a row, the least for a min row
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("bench, name, values, worst, judged", WORST_CASES)
def test_worst_corner_in_either_order(tmp_path, order, bench, name, values, worst, judged):
    values = values[::order]
    write_all(tmp_path, bench, name, values)
    lines = report(tmp_path, ROWS, {bench: [name]})
    assert lines[-1] == f"worst,{bench},{name},{worst:g},{CORNERS[values.index(worst)]},{judged}"


def test_post_log_figures_are_read_beside_the_deck_ones(tmp_path):
    write_run(tmp_path, "dc", "tt", "string_ua = 29.6\n", "inl_lsb = 0.004\n* a note\n")
    assert figures(tmp_path, "dc", "tt") == {"string_ua": 29.6, "inl_lsb": 0.004}


def test_a_missing_run_fails(tmp_path):
    write_all(tmp_path, "step", "settle_ns", [200, 200, 200, 200])
    with pytest.raises(CrossingsError, match="no run.log"):
        report(tmp_path, ROWS, {"step": ["settle_ns"]})


def test_a_run_without_its_figure_fails(tmp_path):
    write_all(tmp_path, "step", "other_ns", [200] * 5)
    with pytest.raises(CrossingsError, match="no settle_ns"):
        report(tmp_path, ROWS, {"step": ["settle_ns"]})


@pytest.mark.parametrize("value", ["2x5", "nan"])
def test_a_garbled_figure_fails(tmp_path, value):
    write_run(tmp_path, "step", "tt", f"settle_ns = {value}\n")
    with pytest.raises(CrossingsError):
        figures(tmp_path, "step", "tt")
