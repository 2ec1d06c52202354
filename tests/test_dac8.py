import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.function import FunctionError, check

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["D0", "D1", "D2", "D3", "D4", "D5", "D6", "D7", "REF0", "REF1", "VREFH", "VREFL",
         "VDD", "VSS"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac8")
    result = subprocess.run(["make", "--no-print-directory", f"BUILD={folder}", "dac8"], cwd=ROOT,
                            env=dict(os.environ), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return folder


def subckt_block(text, cell):
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends {cell}$", text, re.M | re.S)
    assert match, f"no subcircuit {cell}"
    return match


# FUNCTION OF THE SCHEMATIC

def test_every_code_selects_its_two_taps(build):
    passed, total, failures = check(build / "netlist/dac8.spice", "dac8")
    assert (passed, total, failures) == (256, 256, [])


def test_chain_with_swapped_gate_lines_fails(build, tmp_path):
    # Row 5's first switch of T3 is on when a is high, so T3 joins T7 on O at local codes
    # 6 and 7 and is missing at local codes 2 and 3.
    text = (build / "netlist/dac8.spice").read_text()
    block = subckt_block(text, "dac8_decoder_row5")
    body, count = re.subn(r"^(XT1_3 M3 T3) NAG NAGB ", r"\1 NAGB NAG ", block.group(0), flags=re.M)
    assert count == 1
    wrong = tmp_path / "dac8.spice"
    wrong.write_text(text[:block.start()] + body + text[block.end():])
    passed, total, failures = check(wrong, "dac8")
    assert (passed, total) == (252, 256)
    assert [failure.code for failure in failures] == [42, 43, 46, 47]
    assert all("REF1" in failure.message for failure in failures)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FunctionError, match="no such netlist"):
        check(tmp_path / "dac8.spice", "dac8")
    result = subprocess.run([sys.executable, "-m", "measure.function", str(tmp_path / "dac8.spice"),
                             "dac8"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no such netlist" in result.stderr


# THE BUILT VIEWS

def test_netlist_holds_every_subcircuit_and_no_multiplier(build):
    text = (build / "netlist/dac8.spice").read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    placed = set(re.findall(r"^X\S+ .*?(\S+)(?: \S+=\S+)*$", text, re.M))
    missing = {cell for cell in placed - defined if not cell.startswith("sky130_fd_pr__")}
    assert missing == set()
    assert not re.search(r"\b(m|mult)=", text)
    ports = re.search(r"^\.subckt dac8 (.*)$", text, re.M).group(1).split()
    assert ports == PORTS


def test_ports_are_labelled_in_the_top_cell(build):
    text = (build / "mag/dac8.mag").read_text()
    ports = re.findall(r"^rlabel (\S+) .* (\S+)\nport ", text, re.M)
    assert sorted(name for _, name in ports) == sorted(PORTS)
    assert {layer for layer, _ in ports} <= {"metal1", "metal2"}


# The dc bench probes the taps by name, also in a layout that fails LVS
def test_taps_are_named_in_the_top_cell_and_are_no_ports(build):
    text = (build / "mag/dac8.mag").read_text()
    labels = re.findall(r"^rlabel (\S+) .* (\S+)\n(port )?", text, re.M)
    taps = [(layer, name, port) for layer, name, port in labels if name.startswith("T")]
    assert sorted(name for _, name, _ in taps) == sorted(f"T{k}" for k in range(1, 256))
    assert {(layer, port) for layer, _, port in taps} == {("metal3", "")}


def test_lef_has_every_pin(build):
    text = (build / "lef/dac8.lef").read_text()
    assert sorted(re.findall(r"^\s*PIN (\S+)", text, re.M)) == sorted(PORTS)
    assert re.search(r"^\s*USE POWER ;", text, re.M) and re.search(r"^\s*USE GROUND ;", text, re.M)
