import math
import shlex
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import dac8_settle
from measure.dac8_settle import Dac8SettleError, read_steps, report, slowest, steps, write_steps
from measure.settling import SettleError, settle_window
from raw_cases import write_raw

ROOT = Path(__file__).resolve().parent.parent
LSB = 1.4 / 256
BAND = LSB / 2
NS = 1e-9
VDD = 1.8


# WINDOW WITH AN EXTRAPOLATED FINAL VALUE

def pole(final, step, tau, stop=300 * NS, edge=1.1 * NS, dt=0.5 * NS):
    times = np.arange(round(stop / dt) + 1) * dt
    since = np.clip(times - edge, 0, None)
    return times, final + step * np.exp(-since / tau)


@pytest.mark.parametrize("step", [0.7, -0.7], ids=["rise", "fall"])
def test_window_reads_a_pole_against_its_true_final(step):
    # tau 45 ns: 0.7 V falls to the band at 45 ln(0.7 / BAND) = 251.2 ns, 49 ns before the
    # hold ends, where the last sample is still 0.17 LSB from the final value
    tau = 45 * NS
    times, volts = pole(1.0, -step, tau)
    seconds, final = settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS)
    assert final == pytest.approx(1.0, abs=LSB / 100)
    assert seconds == pytest.approx(tau * math.log(0.7 / BAND), abs=0.3 * NS)


def test_window_last_sample_would_read_fast():
    # the same pole judged on its last sample would read 12 ns early; the extrapolated
    # final value does not
    tau = 45 * NS
    times, volts = pole(1.0, 0.7, tau)
    seconds, _ = settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS)
    naive = np.flatnonzero(np.abs(volts - volts[-1]) > BAND)[-1] * 0.5 * NS - 1.1 * NS
    assert seconds * 1e9 - naive * 1e9 > 8


@pytest.mark.parametrize("tau_ns, bound", [(52.5, False), (54.5, True)], ids=["just_inside", "just_outside"])
def test_window_ends_at_its_band(tau_ns, bound):
    # 0.7 V with tau 53.4 ns ends its 298.9 ns window on the band's edge
    times, volts = pole(0.5, 0.7, tau_ns * NS)
    seconds, final = settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS)
    assert (seconds is None) == bound
    assert final == pytest.approx(0.5, abs=LSB / 100)


def test_window_never_in_band_is_a_lower_bound():
    times, volts = pole(0.9, -0.7, 400 * NS)
    seconds, _ = settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS)
    assert seconds is None


def test_window_tail_moving_away_is_a_lower_bound():
    times = np.arange(601) * 0.5 * NS
    volts = 0.9 + 0.01 * (times / (300 * NS)) ** 2
    assert settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS)[0] is None


def test_window_flat_from_the_edge_is_zero():
    times = np.arange(601) * 0.5 * NS
    volts = np.full(times.shape, 0.9)
    assert settle_window(times, volts, 1.1 * NS, 300 * NS, BAND, 20 * NS) == (0.0, 0.9)


@pytest.mark.parametrize("edge, stop", [(1.1 * NS, 30 * NS), (1.1 * NS, 400 * NS)],
                         ids=["no_tail", "past_record"])
def test_window_out_of_record_fails(edge, stop):
    times, volts = pole(1.0, 0.7, 45 * NS)
    with pytest.raises(SettleError):
        settle_window(times, volts, edge, stop, BAND, 20 * NS)


# POST ON A CHAIN

SCHEDULE = [(120, 300.0, 0), (128, 300.0, 1), (0, 300.0, 0), (255, 300.0, 1)]


def write_schedule(path, schedule=SCHEDULE):
    lines = ["# code hold_ns measured"] + [f"{c} {h:g} {m}" for c, h, m in schedule]
    path.write_text("\n".join(lines) + "\n")
    return path


def chain_raw(path, taus, schedule=SCHEDULE, dt=0.1 * NS, bits_late_ns=0.0, off_lsb=(0.0, 0.0)):
    """REF0 and REF1 as one pole a code toward the code's taps, off_lsb away from them, bits
    edged as the deck does."""
    stop = sum(hold for _, hold, _ in schedule) * NS
    times = np.arange(round(stop / dt) + 1) * dt
    level = {code: 0.2 + (code + (code & 1)) * LSB for code, _, _ in schedule}
    ref = np.full(times.shape, level[schedule[0][0]])
    bits = {bit: np.full(times.shape, ((schedule[0][0] >> bit) & 1) * VDD) for bit in range(8)}
    start = 0.0
    previous = schedule[0][0]
    for (code, hold, _), tau in zip(schedule, taus):
        edge = (start + 1.1) * NS
        span = times >= edge
        ref[span] = level[code] + (ref[np.searchsorted(times, edge)] - level[code]) * np.exp(
            -(times[span] - edge) / tau)
        for bit in range(8):
            if ((code ^ previous) >> bit) & 1:
                on = ((code >> bit) & 1) * VDD
                ramp = np.clip((times - (start + 1.0 + bits_late_ns) * NS) / (0.2 * NS), 0, 1)
                late = times >= (start + 1.0 + bits_late_ns) * NS
                bits[bit][late] = (VDD - on) + (2 * on - VDD) * ramp[late]
        previous = code
        start += hold
    # REF1 sits one LSB above REF0 on even codes and one below on odd ones
    odd = np.zeros(times.shape)
    start = 0.0
    for code, hold, _ in schedule:
        odd[times >= (start + 1.1) * NS] = code & 1
        start += hold
    vectors = {"time": times, "v(ref0)": ref + off_lsb[0] * LSB,
               "v(ref1)": ref + (1 - 2 * odd) * LSB + off_lsb[1] * LSB}
    vectors.update({f"v(d{bit})": bits[bit] for bit in range(8)})
    return write_raw(path, "Transient Analysis", vectors, binary=True, title="* dac8 settle")


def run_post(tmp_path, monkeypatch, capsys, taus, **raw):
    chain_raw(tmp_path / "settle.raw", taus, **raw)
    schedule = write_schedule(tmp_path / "chain.schedule")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    dac8_settle.main(["dac8_settle", str(schedule)])
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}, out


def test_post_prints_the_slowest_step(tmp_path, monkeypatch, capsys):
    # 120 to 128 steps 8 LSB with tau 40 ns: 40 ln(16) = 110.9 ns; 0 to 255 steps 256 LSB
    # with tau 30 ns: 30 ln(512) = 187.2 ns
    figures, out = run_post(tmp_path, monkeypatch, capsys, [20 * NS, 40 * NS, 20 * NS, 30 * NS])
    assert figures["settle_ns"] == pytest.approx(30 * math.log(512), abs=0.5)
    # a tail flatter than band / 32 is its own final value, which may read up to 0.4 ns early
    first = out.splitlines()[0]
    assert first.startswith("step 120 to 128: REF0 ")
    assert float(first.split()[5]) == pytest.approx(40 * math.log(16), abs=0.5)
    assert "in the step 0 to 255" in out
    rows = read_steps(tmp_path / "steps.csv")
    assert [(row["from"], row["to"]) for row in rows] == [(120, 128), (0, 255)]


def test_post_lower_bound_fails_the_row(tmp_path, monkeypatch, capsys):
    figures, out = run_post(tmp_path, monkeypatch, capsys, [20 * NS, 40 * NS, 20 * NS, 150 * NS])
    assert figures["settle_ns"] == 300
    assert "lower bound" in out


@pytest.mark.parametrize("off_lsb, fails", [
    ((1.9, 0.0), False), ((2.1, 0.0), True), ((0.0, -1.9), False), ((0.0, -2.1), True),
], ids=["ref0_inside", "ref0_past", "ref1_inside", "ref1_past"])
def test_post_output_off_its_tap(tmp_path, monkeypatch, capsys, off_lsb, fails):
    # an output that settles over 2 LSB from its tap is cut off from it, and voids the run
    if fails:
        with pytest.raises(SystemExit, match="from tap"):
            run_post(tmp_path, monkeypatch, capsys, [20 * NS] * 4, off_lsb=off_lsb)
    else:
        figures, _ = run_post(tmp_path, monkeypatch, capsys, [20 * NS] * 4, off_lsb=off_lsb)
        assert figures["settle_ns"] > 0


def test_post_late_bit_edge_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="does not cross half VDD"):
        run_post(tmp_path, monkeypatch, capsys, [20 * NS] * 4, bits_late_ns=0.5)


def test_post_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="no such raw file"):
        dac8_settle.main(["dac8_settle", str(write_schedule(tmp_path / "chain.schedule"))])


def test_post_garbled_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "settle.raw").write_text("Title: * dac8 settle\nPlotname: Trans\nVariables:\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit, match="dac8_settle"):
        dac8_settle.main(["dac8_settle", str(write_schedule(tmp_path / "chain.schedule"))])


def test_post_short_record_fails(tmp_path):
    chain_raw(tmp_path / "settle.raw", [20 * NS] * 4)
    longer = SCHEDULE + [(0, 300.0, 1)]
    with pytest.raises(Dac8SettleError, match="record ends"):
        steps(tmp_path / "settle.raw", longer, VDD)


# SLOWEST AND REPORT

def row(source, target, ref0, ref1, hold=300.0):
    return {"from": source, "to": target, "hold_ns": hold, "ref0_ns": ref0, "ref1_ns": ref1,
            "ref0_final": 0.9, "ref1_final": 0.9}


@pytest.mark.parametrize("order", [1, -1], ids=["first_slower", "second_slower"])
def test_slowest_in_both_orders(order):
    rows = [row(0, 255, 120.0, 130.0), row(255, 116, 240.0, 241.0)][::order]
    value, chosen, output = slowest(rows)
    assert (value, chosen["to"], output) == (241.0, 116, "ref1")


def test_slowest_bound_counts_as_its_hold():
    value, chosen, _ = slowest([row(0, 255, 280.0, 10.0), row(255, 116, None, 10.0)])
    assert (value, chosen["to"]) == (300.0, 116)


def test_report_names_each_corner_slowest(tmp_path):
    for corner, rows in {"tt": [row(0, 255, 120.0, 130.0), row(0, 192, 150.0, 149.0)],
                         "ss_lv": [row(255, 116, 283.7, 281.0), row(0, 255, 60.0, 61.0)],
                         "ss_hv": [row(0, 255, 10.0, 11.0)],
                         "ff_lv": [row(0, 255, 12.0, None)],
                         "ff_hv": [row(0, 255, 13.0, 9.0)],
                         "ss_1v62_85c": [row(255, 138, 272.6, 272.4)]}.items():
        folder = tmp_path / corner / "spec" / f"settle_{corner}" / corner
        folder.mkdir(parents=True)
        write_steps(folder / "steps.csv", rows)
    lines = report(tmp_path)
    assert "slowest,tt,0,192,150.0,REF0" in lines
    assert "slowest,ss_lv,255,116,283.7,REF0" in lines
    assert "slowest,ff_lv,0,255,>300.0,REF1" in lines
    assert "slowest_crossing,ss_1v62_85c,255,138,272.6,REF0" in lines


def test_report_missing_corner_fails(tmp_path):
    folder = tmp_path / "tt" / "spec" / "settle_tt" / "tt"
    folder.mkdir(parents=True)
    write_steps(folder / "steps.csv", [row(0, 255, 1.0, 2.0)])
    with pytest.raises(Dac8SettleError, match="no steps for ss_lv"):
        report(tmp_path)


def test_garbled_steps_fail(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text("from,to,hold_ns,ref0_ns,ref1_ns,ref0_final,ref1_final\n0,255,300,fast,1,0.9,0.9\n")
    with pytest.raises(Dac8SettleError, match="not a step row"):
        read_steps(path)


# GENERATED DECKS

def schedule_steps(path):
    """Measured (from, to) pairs of a committed schedule."""
    pairs = []
    previous = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        code, _, measured = line.split()
        if measured == "1":
            pairs.append((previous, int(code)))
        previous = int(code)
    return pairs


def report_slowest(path):
    return {line.split(",")[1]: (int(line.split(",")[2]), int(line.split(",")[3]))
            for line in Path(path).read_text().splitlines() if line.startswith("slowest,")}


def test_short_form_holds_every_corner_slowest_step():
    slowest_steps = report_slowest(ROOT / "benches/settle/full_report.csv")
    assert set(dac8_settle.LOCKED) <= set(slowest_steps)
    held = schedule_steps(ROOT / "benches/dac8_settle.schedule")
    for corner, step in slowest_steps.items():
        assert step in held, f"the short form lacks {step[0]} to {step[1]}, the slowest at {corner}"
    for step in [(127, 128), (63, 64), (191, 192), (0, 255), (255, 0)]:
        assert step in held


def test_short_form_holds_300_ns_at_most_2_ns_apart():
    text = (ROOT / "benches/dac8_settle.sp").read_text()
    assert " 0 2n\n" in text.split("tran ", 1)[1].splitlines()[0] + "\n"
    for line in (ROOT / "benches/dac8_settle.schedule").read_text().splitlines():
        if not line.startswith("#"):
            assert line.split()[1] == "300"


def test_full_form_holds_each_corner_target_from_0_and_255():
    targets = {line.split(",")[1]: int(line.split(",")[2])
               for line in (ROOT / "benches/settle/targets.csv").read_text().splitlines()
               if line.startswith("slowest,")}
    assert set(dac8_settle.LOCKED) <= set(targets)
    locked = [targets[corner] for corner in dac8_settle.LOCKED]
    for corner, target in targets.items():
        held = schedule_steps(ROOT / f"benches/settle/full_{corner}.schedule")
        wanted = locked if corner in dac8_settle.LOCKED else [target]
        for each in wanted:
            assert (0, each) in held and (255, each) in held
        assert (255, 116) in held and (0, 200) in held


@pytest.mark.parametrize("deck, args", [
    ("benches/dac8_settle.sp", ["short", "REPORT"]),
    ("benches/settle/full_ss_lv.sp", None),
    ("benches/settle/full_tt_1v62_85c.sp", None),
], ids=["short", "full_ss_lv", "full_crossing"])
def test_committed_decks_are_what_the_generator_writes(tmp_path, deck, args):
    committed = (ROOT / deck).read_text()
    command = shlex.split(committed.splitlines()[2][2:])
    assert command[:2] == ["tclsh", "benches/settle/gen_settle.tcl"]
    command[3] = str(tmp_path / "deck.sp")
    subprocess.run(command, cwd=ROOT, check=True)
    written = (tmp_path / "deck.sp").read_text().splitlines()
    assert written[3:] == committed.splitlines()[3:]
    schedule = (ROOT / deck).with_suffix(".schedule").read_text().splitlines()
    assert (tmp_path / "deck.schedule").read_text().splitlines()[1:] == schedule[1:]


@pytest.mark.parametrize("text, message", [
    ("slowest,ss_lv,255,fast,283.7,REF1\n", "not a code"),
    ("kind,corner,from,to,ref0_ns,ref1_ns\n", "names no slowest"),
], ids=["garbled", "no_slowest"])
def test_generator_refuses_a_bad_report(tmp_path, text, message):
    report_path = tmp_path / "report.csv"
    report_path.write_text(text)
    run = subprocess.run(["tclsh", "benches/settle/gen_settle.tcl", "short", str(tmp_path / "d.sp"),
                          str(report_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and message in run.stderr


def test_full_form_around_adds_the_neighbours_of_each_target(tmp_path):
    deck = tmp_path / "d.sp"
    subprocess.run(["tclsh", "benches/settle/gen_settle.tcl", "full", str(deck), "targets=127 255",
                    "around=1"], cwd=ROOT, check=True)
    held = schedule_steps(deck.with_suffix(".schedule"))
    for target in (126, 127, 128, 254):
        assert (0, target) in held and (255, target) in held
    assert (0, 255) in held and (0, 125) not in held and (0, 129) not in held


@pytest.mark.parametrize("setting", ["around=10", "around=x", "around=-1", "around="])
def test_generator_refuses_a_bad_around(tmp_path, setting):
    run = subprocess.run(["tclsh", "benches/settle/gen_settle.tcl", "full", str(tmp_path / "d.sp"),
                          "targets=127", setting], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "is not a count of codes" in run.stderr


def test_generator_takes_around_9(tmp_path):
    subprocess.run(["tclsh", "benches/settle/gen_settle.tcl", "full", str(tmp_path / "d.sp"),
                    "targets=127", "around=9"], cwd=ROOT, check=True)
    held = schedule_steps((tmp_path / "d.sp").with_suffix(".schedule"))
    assert (255, 118) in held and (0, 136) in held and (0, 137) not in held


def test_generator_refuses_a_missing_report(tmp_path):
    run = subprocess.run(["tclsh", "benches/settle/gen_settle.tcl", "short", str(tmp_path / "d.sp"),
                          str(tmp_path / "none.csv")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "no full-form report" in run.stderr


# SLOWEST TARGETS BY PATH RESISTANCE

from measure import settle_targets  # noqa: E402


def write_ron(path, ohms=None, header=None, rows=257):
    """A ron table with 1 kohm switches and 200 ohm units, or ohms[name] at every tap."""
    ohms = ohms or {}
    names = ["array", "top_array", "tree", "top_tree", "root", "unit"]
    lines = [" ".join(header or settle_targets.COLUMNS)]
    for tap in range(rows):
        values = [ohms.get(name, 200.0 if name == "unit" else 1000.0) for name in names]
        values = [value[tap] if hasattr(value, "__len__") else value for value in values]
        lines.append(" ".join([f"{0.2 + 1.4 * tap / 256:.8e}"] + [f"{-1e-3 / value:.8e}" for value in values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_path_is_thevenin_plus_seven_switches(tmp_path):
    table = settle_targets.paths(settle_targets.read_ron(write_ron(tmp_path / "ron.txt")))
    # code 127: REF0 on tap 128, 200 x 128 x 128 / 256 = 12.8 kohm and 7 x 1 kohm
    assert table[127, 0] == pytest.approx(12800 + 7000, rel=1e-6)
    # code 0: REF0 on tap 0, no string
    assert table[0, 0] == pytest.approx(7000, rel=1e-6)


def test_top_group_takes_its_own_switches(tmp_path):
    ron = settle_targets.read_ron(write_ron(tmp_path / "ron.txt", {"top_tree": 3000.0, "top_array": 2000.0}))
    table = settle_targets.paths(ron)
    # code 192 REF0 on tap 192 in the top group, code 191 REF1 on tap 191 below it
    assert table[192, 0] == pytest.approx(200 * 192 * 64 / 256 + 2 * 2000 + 3 * 3000 + 2 * 1000, rel=1e-6)
    assert table[191, 1] == pytest.approx(200 * 191 * 65 / 256 + 7 * 1000, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["low_slower", "high_slower"])
def test_targets_slowest_in_both_orders(tmp_path, order):
    # a bump of the array switch at two taps, the larger one first or second
    bump = np.full(257, 1000.0)
    bump[[100, 150][::order]] = [90000.0, 80000.0]
    table = settle_targets.paths(settle_targets.read_ron(write_ron(tmp_path / "ron.txt", {"array": bump})))
    code, output = settle_targets.slowest(table)
    assert code_taps_of(code)[output] == [100, 150][::order][0]


def code_taps_of(code):
    from measure.dac import code_taps
    return code_taps(code)


@pytest.mark.parametrize("case", ["missing", "header", "short", "zero", "text"])
def test_garbled_ron_fails(tmp_path, case):
    path = tmp_path / "ron.txt"
    if case == "header":
        write_ron(path, header=["v-sweep", "i(varray)"])
    elif case == "short":
        write_ron(path, rows=256)
    elif case == "zero":
        write_ron(path)
        path.write_text(path.read_text().replace("-5.00000000e-06", "0.0", 1))
    elif case == "text":
        write_ron(path)
        path.write_text(path.read_text().replace("-1.00000000e-06", "fast", 1))
    with pytest.raises(settle_targets.TargetError):
        settle_targets.read_ron(path)


def write_design_ron(path, ohms=None, rows=257):
    """A design table's ron file: 1 kohm switches and 200 ohm units, or ohms[name]."""
    ohms = ohms or {}
    names = [column[3:-1] for column in settle_targets.DESIGN_COLUMNS[1:]]
    lines = [" ".join(settle_targets.DESIGN_COLUMNS)]
    for tap in range(rows):
        values = [ohms.get(name, 200.0 if name == "unit" else 1000.0) for name in names]
        lines.append(" ".join([f"{0.2 + 1.4 * tap / 256:.8e}"] + [f"{-1e-3 / value:.8e}" for value in values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_design_path_takes_its_group_and_half(tmp_path):
    ron = settle_targets.read_ron(write_design_ron(tmp_path / "ron.txt", {
        "array_1": 5000.0, "tree5_1": 3000.0, "root6_1": 4000.0, "root7_0": 6000.0, "root7_1": 2000.0}))
    table = settle_targets.paths(ron)
    # code 100 (group 1, lower half): REF0 on tap 100
    assert table[100, 0] == pytest.approx(200 * 100 * 156 / 256 + 5000 + 1000 * 3 + 3000 + 4000 + 6000, rel=1e-6)
    # code 63 is group 0's: REF0 on tap 64 through group 0's switches
    assert table[63, 0] == pytest.approx(200 * 64 * 192 / 256 + 6 * 1000 + 6000, rel=1e-6)
    # code 200 (group 3, upper half)
    assert table[200, 0] == pytest.approx(200 * 200 * 56 / 256 + 6 * 1000 + 2000, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["group_1_slower", "group_2_slower"])
def test_design_slowest_in_both_orders(tmp_path, order):
    bumps = dict(zip(["tree4_1", "tree4_2"], [30000.0, 20000.0][::order]))
    table = settle_targets.paths(settle_targets.read_ron(write_design_ron(tmp_path / "ron.txt", bumps)))
    code, _ = settle_targets.slowest(table)
    assert code >> 6 == (1 if order == 1 else 2)


def test_design_ron_short_fails(tmp_path):
    with pytest.raises(settle_targets.TargetError):
        settle_targets.read_ron(write_design_ron(tmp_path / "ron.txt", rows=200))
