import pytest

from measure.dac import dac_linearity
from measure.dac8_taps import TAPS, main, tap_names, tap_readings
from measure.rawfile import RawError
from raw_cases import raw_bytes

LSB = 1.4 / 256


def write_taps(path, volts, drop=None):
    names = tap_names()
    vectors = {name: [value] for name, value in zip(names, volts) if name != drop}
    path.write_bytes(raw_bytes("Operating Point", vectors))
    return path


def ideal():
    return [0.2 + k * LSB for k in range(TAPS)]


def test_end_taps_are_the_reference_ports():
    names = tap_names()
    assert len(names) == 257
    assert names[0] == "v(vrefl)" and names[1] == "v(xdut.t1)" and names[255] == "v(xdut.t255)"
    assert names[256] == "v(vrefh)"


def test_each_code_reads_its_two_taps(tmp_path):
    ref0, ref1 = tap_readings(write_taps(tmp_path / "taps.raw", ideal()))
    assert ref0[0] == pytest.approx(0.2) and ref1[0] == pytest.approx(0.2 + LSB)
    assert ref0[5] == pytest.approx(0.2 + 6 * LSB) and ref1[5] == pytest.approx(0.2 + 5 * LSB)
    assert ref0[255] == pytest.approx(1.6) and ref1[255] == pytest.approx(0.2 + 255 * LSB)


@pytest.mark.parametrize("tap, error", [(100, 0.51), (200, 0.49)])
def test_one_tap_off_by_about_half_an_lsb(tmp_path, tap, error):
    volts = ideal()
    volts[tap] += error * LSB
    figures = dac_linearity(*tap_readings(write_taps(tmp_path / "taps.raw", volts)))
    assert figures["inl_lsb"] == pytest.approx(error, rel=1e-6)
    assert (figures["inl_lsb"] > 0.5) == (error > 0.5)


def test_a_missing_tap_fails(tmp_path):
    with pytest.raises(RawError, match="no vector v\\(xdut.t7\\)"):
        tap_readings(write_taps(tmp_path / "taps.raw", ideal(), drop="v(xdut.t7)"))


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        main(["dac8_taps", str(tmp_path)])


def test_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "taps.raw").write_text("Title: taps\nthis is not a raw file\n")
    with pytest.raises(RawError):
        main(["dac8_taps", str(tmp_path)])


def test_post_prints_the_figures(tmp_path, capsys):
    volts = ideal()
    volts[128] += 0.3 * LSB
    write_taps(tmp_path / "taps.raw", volts)
    main(["dac8_taps", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("inl_lsb = 0.3") and lines[2] == "monotonic = 1"
