import pytest

from measure.spice import logical_lines, read_statements


def test_continuations_and_comments():
    text = "* title\nR1 a b 1 ; wire\n+ tc1=0\n\nX2 c d\n+ sub\n"
    lines = logical_lines("n.spice", text)
    assert [(number, line.split()) for number, line in lines] == [
        (2, ["R1", "a", "b", "1", "tc1=0"]), (5, ["X2", "c", "d", "sub"])]


def test_continuation_first():
    with pytest.raises(KeyError, match="n.spice:2: continuation line with nothing"):
        logical_lines("n.spice", "* title\n+ a b\n", KeyError)


def test_missing_file(tmp_path):
    with pytest.raises(KeyError, match="no such netlist"):
        read_statements(tmp_path / "none.spice", KeyError)


def test_binary_file(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_bytes(b"\xff\xfe\x00R1 a b 1\n")
    with pytest.raises(KeyError, match="cannot be read"):
        read_statements(path, KeyError)


def test_file_statements(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("* title\nR1 a b 1\n")
    assert read_statements(path) == [[2, "R1 a b 1"]]
