import pytest

from measure.spice import logical_lines


def test_continuations_and_comments():
    text = "* title\nR1 a b 1 ; wire\n+ tc1=0\n\nX2 c d\n+ sub\n"
    lines = logical_lines("n.spice", text)
    assert [(number, line.split()) for number, line in lines] == [
        (2, ["R1", "a", "b", "1", "tc1=0"]), (5, ["X2", "c", "d", "sub"])]


def test_continuation_first():
    with pytest.raises(KeyError, match="n.spice:2: continuation line with nothing"):
        logical_lines("n.spice", "* title\n+ a b\n", KeyError)
