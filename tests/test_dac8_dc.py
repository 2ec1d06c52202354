import pytest

from measure import ladder
from measure.dac8_dc import DcError, main, sweep_readings
from measure.rawfile import RawError
from raw_cases import raw_text, write_raw
from tests.test_ladder import UNIT, dac_netlist

LSB = 1.4 / 256


def ideal_readings(tmp_path):
    """The ladder's own readings of the ideal dac8 of the ladder tests."""
    model = ladder.model_readings(dac_netlist(tmp_path / "model.spice"), {(UNIT, 1): 1000.0})
    return list(model.ref0), list(model.ref1)


def write_dc_raw(path, ref0, ref1, codes=None, names=("v(code)", "v(ref0)", "v(ref1)")):
    codes = list(range(len(ref0))) if codes is None else codes
    vectors = dict(zip(names, [codes, ref0, ref1]))
    return write_raw(path, "DC transfer characteristic", vectors, title="* dac8 dc")


def folder_with(tmp_path, ref0, ref1, **raw):
    write_dc_raw(tmp_path / "dc.raw", ref0, ref1, **raw)
    (tmp_path / "run.sp").write_text("* run at nokit\n.include cells.spice\n")
    return tmp_path, dac_netlist(tmp_path / "cells.spice")


@pytest.fixture
def fixed_units(monkeypatch):
    monkeypatch.setattr(ladder, "kit_ohms", lambda run_deck, keys, folder: {(UNIT, 1): 1000.0})


def figures(capsys):
    return figures_of(capsys.readouterr().out)


def figures_of(out):
    printed = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("*"):
            printed[name] = float(value)
    return printed


def test_ideal_dac(tmp_path, capsys, fixed_units):
    folder, netlist = folder_with(tmp_path, *ideal_readings(tmp_path))
    main(["dac8_dc", str(folder), str(netlist)])
    printed = figures(capsys)
    # the 10 ohm wire below T101 of 256,010 ohms puts T101 101 - (101,010 / 256,010) x 256 LSB low
    assert printed["inl_lsb"] == pytest.approx(101010 / 256010 * 256 - 101, rel=1e-3)
    assert printed["monotonic"] == 1
    assert printed["model_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("output, code", [("REF0", 42), ("REF1", 201)])
def test_model_error_of_one_reading(tmp_path, capsys, fixed_units, output, code):
    ref0, ref1 = ideal_readings(tmp_path)
    {"REF0": ref0, "REF1": ref1}[output][code] += 0.12 * LSB
    folder, netlist = folder_with(tmp_path, ref0, ref1)
    main(["dac8_dc", str(folder), str(netlist)])
    out = capsys.readouterr().out
    assert "model_error_lsb = 0.12" in out
    assert f"code {code} on {output}" in out


def test_folder_from_the_environment(tmp_path, capsys, fixed_units, monkeypatch):
    folder, netlist = folder_with(tmp_path, *ideal_readings(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    main(["dac8_dc"])
    assert figures(capsys)["monotonic"] == 1


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        main(["dac8_dc"])


def test_no_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        main(["dac8_dc", str(tmp_path)])


def test_missing_raw(tmp_path, fixed_units):
    with pytest.raises(ValueError, match="no such raw file"):
        main(["dac8_dc", str(tmp_path), str(dac_netlist(tmp_path / "cells.spice"))])


# The model's row is left unmeasured, which fails it, and the readings are still judged.
def test_missing_netlist(tmp_path, capsys, fixed_units):
    write_dc_raw(tmp_path / "dc.raw", *ideal_readings(tmp_path))
    main(["dac8_dc", str(tmp_path), str(tmp_path / "cells.spice")])
    out = capsys.readouterr().out
    assert "model_error_lsb not measured" in out and "no such netlist" in out
    assert set(figures_of(out)) == {"inl_lsb", "dnl_lsb", "monotonic"}


def test_netlist_without_a_switch(tmp_path, capsys, fixed_units):
    folder, _ = folder_with(tmp_path, *ideal_readings(tmp_path))
    netlist = dac_netlist(tmp_path / "cut.spice", skip={(24, 8, "p")})
    main(["dac8_dc", str(folder), str(netlist)])
    out = capsys.readouterr().out
    assert "model_error_lsb not measured" in out and "row 24 M8" in out
    assert "model_error_lsb =" not in out
    assert figures_of(out)["monotonic"] == 1


def test_missing_vector(tmp_path):
    path = write_dc_raw(tmp_path / "dc.raw", *ideal_readings(tmp_path), names=("v(code)", "v(ref0)"))
    with pytest.raises(RawError, match=r"dc.raw: no vector v\(ref1\)"):
        sweep_readings(path)


@pytest.mark.parametrize("count", [255, 257])
def test_wrong_point_count(tmp_path, count):
    volts = [0.9] * count
    path = write_dc_raw(tmp_path / "dc.raw", volts, volts)
    with pytest.raises(RawError, match=f"has {count} points, not 256"):
        sweep_readings(path)


def test_codes_out_of_order(tmp_path):
    codes = list(range(256))
    codes[7], codes[8] = 8, 7
    path = write_dc_raw(tmp_path / "dc.raw", *ideal_readings(tmp_path), codes=codes)
    with pytest.raises(DcError, match="point 7 of the sweep is at code 8"):
        sweep_readings(path)


def test_two_plots(tmp_path):
    vectors = {"v(code)": list(range(256)), "v(ref0)": [0.9] * 256, "v(ref1)": [0.9] * 256}
    path = tmp_path / "dc.raw"
    path.write_text(raw_text("DC transfer characteristic", vectors) + raw_text("Operating Point", vectors))
    with pytest.raises(RawError, match="2 plots"):
        sweep_readings(path)


def test_garbled_value(tmp_path):
    path = write_dc_raw(tmp_path / "dc.raw", *ideal_readings(tmp_path))
    path.write_text(path.read_text().replace("2.000000000000000e-01", "2.0e-01x", 1))
    with pytest.raises(RawError, match="not a readable raw file"):
        sweep_readings(path)
