import subprocess
import sys
from pathlib import Path

import pytest

from measure.wiring import WiringError, wiring_ff

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* extracted
.subckt top S B VSS
C0 S VSS 1.5e-15
C1 S__a_1_2t3 VSS 2.5f
C2 xdec_s__a_1 B 100a
C3 S B 0.001p
R0 S S__a_1_2t3 10
.ends top
"""


def write(tmp_path, text):
    path = tmp_path / "top.spice"
    path.write_text(text)
    return path


def test_pieces_and_units_add_up(tmp_path):
    found = wiring_ff(write(tmp_path, NETLIST), ["S", "B"])
    assert found["s"] == pytest.approx(1.5 + 2.5 + 1.0)
    assert found["b"] == pytest.approx(0.1 + 1.0)


def test_a_net_with_no_capacitor_fails(tmp_path):
    with pytest.raises(WiringError, match="no capacitor on ns"):
        wiring_ff(write(tmp_path, NETLIST), ["S", "NS"])


@pytest.mark.parametrize("value", ["1.5x", "fF", "1e-15 farad"])
def test_a_garbled_value_fails(tmp_path, value):
    path = write(tmp_path, NETLIST.replace("1.5e-15", value))
    with pytest.raises(WiringError, match="top.spice:3"):
        wiring_ff(path, ["S"])


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.wiring", str(tmp_path / "no.spice"), "S"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
