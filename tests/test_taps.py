import pytest

from measure.taps import TAPS, main

LSB = 1.4 / 256


def staircase():
    volts = [0.2 + LSB * k for k in range(TAPS)]
    volts[100] += 0.3 * LSB
    volts[101] -= 0.1 * LSB
    return volts


def write_taps_raw(folder, volts, points=1, skip=()):
    names = ["v(xdut.t37__label)", "string_ua"]
    names += [f"v(t{k})" for k in range(len(volts)) if k not in skip]
    values = [0.9, 28.8] + [value for k, value in enumerate(volts) if k not in skip]

    lines = [
        "Title: * taps",
        "Date: Tue Dec 22 21:32:30  2026",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        "Plotname: Operating Point",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    (folder / "taps.raw").write_text("\n".join(lines) + "\n")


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
    with pytest.raises(ValueError, match="one operating point"):
        main(["taps", str(tmp_path)])


def test_no_raw_in_folder(tmp_path):
    with pytest.raises(ValueError):
        main(["taps", str(tmp_path)])


def test_no_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        main(["taps"])
