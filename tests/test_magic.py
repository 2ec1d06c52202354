import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def magic_command():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run(command, build, **extra):
    environment = dict(os.environ, ACA_BUILD=str(build), **extra)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=600)


def make(target, build, *settings):
    return run(["make", "--no-print-directory", f"BUILD={build}", *settings, target], build)


def test_tcl_suite(tmp_path):
    result = run(magic_command() + ["acatap.tcl", "tests/tcl/run.tcl"], tmp_path)
    summary = re.search(r"^tcltest: (\d+) tests, (\d+) failed$", result.stdout, re.M)
    assert summary, result.stdout[-3000:] + result.stderr[-3000:]
    assert result.returncode == 0, result.stderr[-3000:]
    assert summary.group(2) == "0" and int(summary.group(1)) > 20


def test_failing_tcl_case_fails_the_run(tmp_path):
    result = run(magic_command() + ["acatap.tcl", "tests/tcl/run.tcl"], tmp_path,
                 ACA_TCLTEST="../cases/fails_on_purpose.test")
    assert result.returncode == 1
    assert "tcltest: 1 tests, 1 failed" in result.stdout


def test_recipe_error_fails_make(tmp_path):
    result = make("recipe", tmp_path, "RECIPE=tests/cases/error_on_purpose.tcl")
    assert result.returncode != 0
    assert "acatap: error: aca::rstring: -units 12 is not a whole number of rows of 8" in result.stderr


def test_missing_recipe_fails_make(tmp_path):
    result = make("recipe", tmp_path, "RECIPE=tests/cases/no_such_recipe.tcl")
    assert result.returncode != 0
    assert "recipe tests/cases/no_such_recipe.tcl not found" in result.stderr


def test_block_target_fails_on_error(tmp_path):
    result = make(f"{tmp_path}/gds/error_on_purpose.gds", tmp_path, "BLOCKS_DIR=tests/cases")
    assert result.returncode != 0
    assert not (tmp_path / "gds/error_on_purpose.gds").exists()


def test_block_target_fails_without_layout(tmp_path):
    result = make(f"{tmp_path}/gds/makes_nothing.gds", tmp_path, "BLOCKS_DIR=tests/cases")
    assert result.returncode != 0


def test_block_target_builds_string(tmp_path):
    result = make(f"{tmp_path}/gds/rstring256.gds", tmp_path)
    assert result.returncode == 0, result.stdout[-3000:]
    netlist = (tmp_path / "netlist/rstring256.spice").read_text()
    assert len(re.findall(r"^XR\d+ T\d+ T\d+ VSS sky130_fd_pr__res_high_po_5p73 l=2$", netlist, re.M)) == 256
    assert (tmp_path / "gds/rstring256.gds").stat().st_size > 0


def test_guardring_check_passes_on_built_blocks(tmp_path):
    result = make("check-guardring", tmp_path)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    for block in ("rstring256", "dac8"):
        assert (f"guardring: {block}: 408 resistors (256 units, 152 dummies) inside a closed ptap "
                "ring of four sides, tied to VSS") in result.stdout


def test_guardring_check_without_a_block_fails(tmp_path):
    result = run(magic_command() + ["acatap.tcl", "checks/run_guardring.tcl"], tmp_path)
    assert result.returncode == 1
    assert "ACA_BLOCK" in result.stderr
