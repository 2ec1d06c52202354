import struct

import pytest

from measure.rawfile import RawError, read

OPERATING_POINT = """\
Title: * two plots
Date: Tue Dec 22 21:32:30  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(T0)\tvoltage
\t1\tv(T1)\tvoltage
\t2\ti(vrefh)\tcurrent
Values:
 0\t2.000000000000000e-01
\t9.000000000000000e-01
\t-1.750000000000000e-04
"""

SWEEP = """\
Title: * two plots
Date: Tue Dec 22 21:32:31  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(out)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e-01
 1\t5.000000000000000e-01
\t3.000000000000000e-01
 2\t1.000000000000000e+00
\t5.000000000000000e-01
"""

VALID = OPERATING_POINT + "\n" + SWEEP


def write(tmp_path, text):
    path = tmp_path / "case.raw"
    path.write_text(text)
    return path


def test_two_plots(tmp_path):
    plots = read(write(tmp_path, VALID))
    assert plots == {
        "Operating Point": {
            "v(t0)": [0.2],
            "v(t1)": [0.9],
            "i(vrefh)": [-1.75e-4],
        },
        "DC transfer characteristic": {
            "v(v-sweep)": [0.0, 0.5, 1.0],
            "v(out)": [0.1, 0.3, 0.5],
        },
    }


def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


def test_folder_is_not_a_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path)


# GARBLED FILES

@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    VALID.replace("No. Points: 1\n", ""),
    VALID.replace("Plotname: DC transfer characteristic\n", ""),
    VALID.replace("No. Variables: 3", "No. Variables: three"),
    VALID.replace("No. Points: 3", "No. Points: 3.0"),
    VALID.replace("No. Points: 3", "No. Points: 4"),
    VALID.removesuffix("\t5.000000000000000e-01\n"),
    OPERATING_POINT.replace("\t-1.750000000000000e-04\n", "") + "\n" + SWEEP,
    VALID.replace("9.000000000000000e-01", "0.9V"),
    VALID.replace("9.000000000000000e-01", "nan"),
    VALID.replace("\t0\tv(T0)\tvoltage\n\t1\tv(T1)\tvoltage",
                  "\t1\tv(T1)\tvoltage\n\t0\tv(T0)\tvoltage"),
    VALID.replace(" 1\t5.0", " 2\t5.0"),
    VALID.replace("Values:\n 0\t2.0", "Values:\n2.0"),
    VALID.replace("Flags: real", "Flags: complex"),
    VALID.replace("Values:\n 0\t0.0", "Binary:\n 0\t0.0"),
], ids=[
    "empty",
    "blank",
    "no_points_line",
    "no_plotname_line",
    "count_not_number",
    "points_not_integer",
    "more_points_announced",
    "last_plot_short",
    "first_plot_short",
    "value_with_unit",
    "value_nan",
    "variables_out_of_order",
    "point_out_of_order",
    "point_index_missing",
    "complex",
    "no_values_line",
])
def test_garbled(tmp_path, text):
    with pytest.raises(RawError):
        read(write(tmp_path, text))


def test_repeated_plot_name(tmp_path):
    with pytest.raises(RawError):
        read(write(tmp_path, OPERATING_POINT + OPERATING_POINT))


def test_binary_file(tmp_path):
    header = OPERATING_POINT.split("Values:")[0] + "Binary:\n"
    path = tmp_path / "case.raw"
    path.write_bytes(header.encode() + struct.pack("<3d", 0.2, 0.9, -1.75e-4))
    with pytest.raises(RawError):
        read(path)
