import pytest

from measure.mc import McError, main, read_samples, report


def values_csv(path, inl, dnl, monotonic, extra="", prefix=""):
    lines = ["row,where,value,unit,netlist", "inl,tt,0.05,LSB,layout"]
    for row, values in ((prefix + "inl_mc", inl), (prefix + "dnl_mc", dnl), (prefix + "monotonic_mc", monotonic)):
        lines += [f"{row},tt sample {10001 + i},{value},LSB,layout" for i, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_worst_first(tmp_path):
    found = read_samples(values_csv(tmp_path / "v.csv", [0.31, 0.2, 0.1], [0.05, 0.04, 0.06],
                                    [1, 1, 1]), 3)
    assert report(found) == ["samples = 3", "worst inl_lsb = 0.31 at sample 10001",
                             "worst dnl_lsb = 0.06 at sample 10003",
                             "inl_lsb mean = 0.203333, sigma = 0.10504",
                             "dnl_lsb mean = 0.05, sigma = 0.01", "non-monotonic samples = 0"]


def test_worst_last(tmp_path):
    found = read_samples(values_csv(tmp_path / "v.csv", [0.1, 0.2, 0.31], [0.06, 0.04, 0.05],
                                    [1, 1, 1]), 3)
    lines = report(found)
    assert "worst inl_lsb = 0.31 at sample 10003" in lines
    assert "worst dnl_lsb = 0.06 at sample 10001" in lines


def test_non_monotonic_samples(tmp_path):
    found = read_samples(values_csv(tmp_path / "v.csv", [0.1] * 3, [0.1] * 3, [0, 1, 0]), 3)
    assert report(found)[-3:] == ["non-monotonic samples = 2", "non-monotonic at sample 10001",
                                  "non-monotonic at sample 10003"]


def test_missing_sample(tmp_path):
    path = values_csv(tmp_path / "v.csv", [0.1] * 3, [0.1] * 2, [1] * 3)
    with pytest.raises(McError, match="dnl_mc has 2 samples, not 3"):
        read_samples(path, 3)


def test_more_samples_than_asked(tmp_path):
    with pytest.raises(McError, match="not 2"):
        read_samples(values_csv(tmp_path / "v.csv", [0.1] * 3, [0.1] * 3, [1] * 3), 2)


def test_sample_twice(tmp_path):
    path = values_csv(tmp_path / "v.csv", [0.1] * 2, [0.1] * 2, [1] * 2,
                      extra="inl_mc,tt sample 10001,0.2,LSB,layout\n")
    with pytest.raises(McError, match="comes twice"):
        read_samples(path, 2)


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("nan", "not finite")])
def test_garbled_value(tmp_path, value, message):
    path = values_csv(tmp_path / "v.csv", [0.1, value], [0.1] * 2, [1] * 2)
    with pytest.raises(McError, match=message):
        read_samples(path, 2)


def test_no_sample_named(tmp_path):
    path = values_csv(tmp_path / "v.csv", [0.1], [0.1], [1], extra="inl_mc,tt,0.2,LSB,layout\n")
    with pytest.raises(McError, match="names no sample"):
        read_samples(path, 1)


def test_missing_column(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where\ninl_mc,tt sample 1\n")
    with pytest.raises(McError, match="no column value"):
        read_samples(path, 1)


def test_missing_file(tmp_path):
    with pytest.raises(McError, match="no such values file"):
        read_samples(tmp_path / "none.csv", 1)


def test_bad_count(tmp_path):
    with pytest.raises(SystemExit, match="not a sample count"):
        main(["mc", str(tmp_path / "v.csv"), "forty"])


def test_prefixed_rows_read_under_their_plain_names(tmp_path):
    path = values_csv(tmp_path / "v.csv", [0.1, 0.2], [0.01, 0.02], [1, 1], prefix="taps_")
    found = read_samples(path, 2, "taps_")
    assert found["inl_mc"] == {10001: 0.1, 10002: 0.2}
    with pytest.raises(McError, match="inl_mc has 0 samples"):
        read_samples(path, 2)


def test_one_sample_has_no_spread(tmp_path):
    found = read_samples(values_csv(tmp_path / "v.csv", [0.2], [0.03], [1]), 1)
    assert "inl_lsb mean = 0.2, sigma = 0" in report(found)
