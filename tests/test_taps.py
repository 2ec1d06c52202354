import pytest

from measure.taps import TAPS, main
from raw_cases import write_raw

LSB = 1.4 / 256


def staircase():
    volts = [0.2 + LSB * k for k in range(TAPS)]
    volts[100] += 0.3 * LSB
    volts[101] -= 0.1 * LSB
    return volts


def write_taps_raw(folder, volts, points=1, skip=()):
    vectors = {"v(xdut.t37__label)": [0.9] * points, "string_ua": [28.8] * points}
    vectors.update({f"v(t{k})": [value] * points for k, value in enumerate(volts) if k not in skip})
    write_raw(folder / "taps.raw", "Operating Point", vectors, title="* taps")


def test_known_staircase(tmp_path, capsys):
    write_taps_raw(tmp_path, staircase())
    main(["taps", str(tmp_path)])
    assert capsys.readouterr().out.splitlines() == [
        "inl_lsb = 0.3",
        "dnl_lsb = 0.4",
        "monotonic = 1",
    ]


def test_folder_from_environment(tmp_path, capsys, monkeypatch):
    write_taps_raw(tmp_path, staircase())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["taps"])
    assert "inl_lsb = 0.3" in capsys.readouterr().out


def test_missing_tap(tmp_path):
    write_taps_raw(tmp_path, staircase(), skip={128})
    with pytest.raises(ValueError, match=r"v\(t128\)"):
        main(["taps", str(tmp_path)])


def test_two_points(tmp_path):
    write_taps_raw(tmp_path, staircase(), points=2)
    with pytest.raises(ValueError, match="2 points"):
        main(["taps", str(tmp_path)])


def test_two_plots(tmp_path):
    write_taps_raw(tmp_path, staircase())
    text = (tmp_path / "taps.raw").read_text()
    sweep = text.replace("Plotname: Operating Point", "Plotname: DC transfer characteristic")
    (tmp_path / "taps.raw").write_text(text + sweep)
    with pytest.raises(ValueError, match="2 plots"):
        main(["taps", str(tmp_path)])


def test_no_raw_in_folder(tmp_path):
    with pytest.raises(ValueError):
        main(["taps", str(tmp_path)])


def test_no_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        main(["taps"])
