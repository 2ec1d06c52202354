import pytest

from measure.dac import CODES
from measure.dc_compare import compare, main
from measure.rawfile import RawError
from raw_cases import write_raw
from test_dac8_dc_short import BUMP, LSB, SHORT, full_form, string_with_bump, write_short_raw

# REF0 at code 64 a tenth of an LSB low, REF1 at code 192 0.15 LSB high
DECODER = {("REF0", 64): -0.1, ("REF1", 192): 0.15}


def write_runs(tmp_path, ref0, ref1, taps, full=None, codes=SHORT):
    """The short form's raw of ref0, ref1 and taps at the swept codes, and the full form's of
    full (ref0, ref1) or of the same readings."""
    short_raw = write_short_raw(tmp_path / "short.raw", codes, [ref0[c] for c in codes],
                                [ref1[c] for c in codes], taps[codes])
    full_ref0, full_ref1 = full or (ref0, ref1)
    full_raw = write_raw(tmp_path / "full.raw", "DC transfer characteristic",
                         {"v(code)": list(range(CODES)), "v(ref0)": full_ref0, "v(ref1)": full_ref1},
                         title="* dac8 dc")
    return short_raw, full_raw


def moved(readings, code, shift):
    readings = list(readings)
    readings[code] += shift * LSB
    return readings


@pytest.mark.parametrize("decoder", [{}, DECODER], ids=["ideal", "decoder_errors"])
def test_same_string_in_both(tmp_path, decoder):
    ref0, ref1, taps = full_form(decoder=decoder)
    found = compare(SHORT, *write_runs(tmp_path, ref0, ref1, taps), lsb=LSB)
    assert found["swept_difference_lsb"] == 0
    assert (found["readings_outside"], found["readings_beyond_lsb"]) == (0, 0)
    assert (found["steps_outside"], found["steps_beyond_lsb"]) == (0, 0)
    expected = (-0.1, 0.15) if decoder else (0, 0)
    assert (found["error_low_lsb"], found["error_high_lsb"]) == pytest.approx(expected, abs=1e-12)


# REF0 at unswept code 100 reads T100, which the short form bounds by 0.1 LSB below and 0.15
# LSB above
@pytest.mark.parametrize("shift, outside", [(0.16, 1), (0.14, 0), (-0.11, 1), (-0.09, 0)])
def test_unswept_reading_past_the_range(tmp_path, shift, outside):
    ref0, ref1, taps = full_form(decoder=DECODER)
    full = (moved(ref0, 100, shift), ref1)
    found = compare(SHORT, *write_runs(tmp_path, ref0, ref1, taps, full), lsb=LSB)
    assert found["readings_outside"] == outside
    assert found["readings_beyond_lsb"] == pytest.approx(0.01 * outside, abs=1e-9)
    assert found["swept_difference_lsb"] == 0 and found["steps_outside"] == 0


# REF1 at swept code 128 reads T129. The steps into it from code 127 and from REF0 at code 128
# join two swept readings, and the step on to unswept code 129 has no range to give.
@pytest.mark.parametrize("shift, steps", [(0.05, 3), (1e-8, 0)], ids=["moved", "repeated"])
def test_swept_reading_differs(tmp_path, shift, steps):
    ref0, ref1, taps = full_form()
    full = (ref0, moved(ref1, 128, shift))
    found = compare(SHORT, *write_runs(tmp_path, ref0, ref1, taps, full), lsb=LSB)
    assert found["swept_difference_lsb"] == pytest.approx(shift, rel=1e-3)
    assert found["readings_outside"] == 0
    assert found["steps_outside"] == steps
    assert found["steps_beyond_lsb"] == pytest.approx(shift if steps else 0, abs=1e-9)


# A bump on T59..T61 from code 60 on keeps every reading inside the short form's range. The
# steps from code 59 to code 60 on either output are taken within the snapshots of codes 56 and
# 63, which hold the bump whole or not at all.
def test_steps_outside_with_every_reading_inside(tmp_path):
    ref0, ref1, taps = string_with_bump(0.4, lambda code: code >= 60)
    found = compare(SHORT, *write_runs(tmp_path, ref0, ref1, taps), lsb=LSB)
    assert found["readings_outside"] == 0
    assert found["steps_outside"] == 2
    assert found["steps_beyond_lsb"] == pytest.approx(0.4 * (BUMP[60] - BUMP[59]), abs=1e-9)


@pytest.mark.parametrize("missing", ["short.raw", "full.raw"])
def test_missing_raw(tmp_path, missing):
    ref0, ref1, taps = full_form()
    write_runs(tmp_path, ref0, ref1, taps)
    (tmp_path / missing).unlink()
    with pytest.raises(RawError, match="no such raw file"):
        compare(SHORT, tmp_path / "short.raw", tmp_path / "full.raw", lsb=LSB)


def test_main_prints_every_figure(tmp_path, capsys):
    ref0, ref1, taps = full_form()
    write_runs(tmp_path, ref0, ref1, taps)
    codes = tmp_path / "short.codes"
    codes.write_text("".join(f"{code}\n" for code in SHORT))
    main(["dc_compare", str(codes), str(tmp_path / "short.raw"), str(tmp_path / "full.raw")])
    names = [line.partition(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["swept_difference_lsb", "readings_outside", "readings_beyond_lsb", "steps_outside",
                     "steps_beyond_lsb", "error_low_lsb", "error_high_lsb"]


def test_main_arguments():
    with pytest.raises(SystemExit, match="dc_compare CODES SHORT_RAW FULL_RAW"):
        main(["dc_compare", "short.codes"])
