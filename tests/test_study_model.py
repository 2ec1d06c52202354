import os
import re
import shutil
import subprocess
from collections import defaultdict, namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches/study/gen_study.tcl"
CODES = range(256)
SUPPLIES = {"0", "vdd"}
TAP = re.compile(r"t(\d+)")
FET = re.compile(r"sky130_fd_pr__([np])fet\w*")
ALTER = re.compile(r"alter (\S+) dc = (\S+)")
ECHO = re.compile(r'echo "code (\d+) .*\beven \$&v\((t\d+)\) odd \$&v\((t\d+)\)"')

Fault = namedtuple("Fault", "code subject text")
Model = namedtuple("Model", "supply devices sources wires blocks echoes")


class ModelError(ValueError):
    pass


# GENERATOR

def generate(*arguments, cwd, codes=None, environment=None):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not on PATH")
    if environment is None:
        # make exports its STUDY_CAPS, which names a build file; the model here is the estimate
        environment = {key: value for key, value in os.environ.items() if key != "STUDY_CAPS"}
    environment = dict(environment)
    if codes is not None:
        environment["STUDY_DC_CODES"] = " ".join(str(code) for code in codes)
    return subprocess.run(["tclsh", str(GENERATOR), *(str(argument) for argument in arguments)],
                          cwd=cwd, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=120)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    work = tmp_path_factory.mktemp("study")
    result = generate(work / "decks", cwd=work, codes=CODES)
    assert result.returncode == 0, result.stderr
    return work / "decks"


@pytest.fixture(scope="module")
def deck_tt(decks):
    return (decks / "dc_tt.sp").read_text()


# one device a switch, so that a planted fault names a single line
@pytest.fixture(scope="module")
def deck_one(tmp_path_factory):
    work = tmp_path_factory.mktemp("study_one")
    result = generate(work / "decks", "fingers=1", cwd=work, codes=CODES)
    assert result.returncode == 0, result.stderr
    return (work / "decks" / "dc_tt.sp").read_text()


# MODEL READER

def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{what}: '{text}' is not a number") from None


def read_deck(text):
    body, separator, control = text.lower().partition("\n.control\n")
    if not separator:
        raise ModelError("no .control section")
    supply = re.search(r"^\.param\s.*?\bvsup=(\S+)", body, re.M)
    if not supply:
        raise ModelError("no .param vsup=")
    supply = number(supply.group(1), "vsup")
    if supply <= 0:
        raise ModelError(f"vsup={supply} is not a supply")

    devices = {"n": {}, "p": {}}
    sources = {}
    wires = []

    # switches, gate lines, wires
    for line in body.splitlines():
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        fet = FET.fullmatch(fields[5]) if name.startswith("x") and len(fields) > 5 else None
        if fet:
            kind = fet.group(1)
            if name[1] != kind:
                raise ModelError(f"{name} is a {kind}fet")
            if name[2:] in devices[kind]:
                raise ModelError(f"{name} twice")
            devices[kind][name[2:]] = tuple(fields[1:4])
        elif name.startswith("v") and len(fields) == 5 and fields[3] == "dc":
            if fields[2] != "0":
                raise ModelError(f"gate line source {name} is not to ground")
            sources[name] = fields[1]
        elif name.startswith("v") and len(fields) == 4:
            try:
                zero = float(fields[3]) == 0
            except ValueError:
                zero = False
            if zero:
                wires.append((fields[1], fields[2]))
    if not devices["n"] and not devices["p"]:
        raise ModelError("no switches")

    # code blocks
    blocks = {}
    echoes = {}
    block = {}
    measured = None
    for line in control.splitlines():
        line = line.strip()
        if line.startswith("alter"):
            alter = ALTER.fullmatch(line)
            if not alter:
                raise ModelError(f"garbled '{line}'")
            source, value = alter.groups()
            if source not in sources:
                raise ModelError(f"alter of unknown source {source}")
            block[source] = number(value, source)
        elif line == "op":
            measured, block = block, {}
        elif line.startswith('echo "code'):
            echo = ECHO.fullmatch(line)
            if not echo:
                raise ModelError(f"garbled '{line}'")
            code = int(echo.group(1))
            if measured is None:
                raise ModelError(f"code {code} has no op")
            if code in blocks:
                raise ModelError(f"code {code} twice")
            blocks[code] = measured
            echoes[code] = echo.group(2, 3)
            measured = None
    if not blocks:
        raise ModelError("no codes")
    return Model(supply, devices, sources, wires, blocks, echoes)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no deck")
    return read_deck(path.read_text())


# MODEL CHECK

def walk(adjacency, start):
    reached = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for neighbour in adjacency[node]:
            if neighbour not in reached:
                reached.add(neighbour)
                frontier.append(neighbour)
    return reached


def tap_order(node):
    return int(node[1:])


def check(model, paired=True):
    """Faults of the model's switches over its codes. paired: every switch is a transmission
    gate; otherwise a switch may be one device, which design_faults holds to its table."""
    faults = []
    n_devices, p_devices = model.devices["n"], model.devices["p"]
    if paired:
        for switch in sorted(n_devices.keys() - p_devices.keys()):
            faults.append(Fault(None, switch, "n device without its p device"))
        for switch in sorted(p_devices.keys() - n_devices.keys()):
            faults.append(Fault(None, switch, "p device without its n device"))
    pairs = sorted(n_devices.keys() & p_devices.keys())
    for switch in pairs:
        n_a, _, n_b = n_devices[switch]
        p_a, _, p_b = p_devices[switch]
        if {n_a, n_b} != {p_a, p_b}:
            faults.append(Fault(None, switch, f"n device joins {n_a} {n_b}, p device {p_a} {p_b}"))

    source_of = {net: source for source, net in model.sources.items()}
    for kind, devices in model.devices.items():
        for switch, (_, gate, _) in devices.items():
            if gate not in source_of:
                raise ModelError(f"gate {gate} of x{kind}{switch} has no gate line source")

    for code in sorted(model.blocks):
        levels = model.blocks[code]
        missing = sorted(model.sources.keys() - levels.keys())
        for source in missing:
            faults.append(Fault(code, source, "gate line not set"))
        if missing:
            continue
        high = {model.sources[source]: level > model.supply / 2 for source, level in levels.items()}

        for switch in pairs:
            n_gate, p_gate = n_devices[switch][1], p_devices[switch][1]
            if high[n_gate] == high[p_gate]:
                state = "high" if high[n_gate] else "low"
                faults.append(Fault(code, switch, f"n-gate {n_gate} and p-gate {p_gate} both {state}"))

        adjacency = defaultdict(list)
        for a, b in model.wires:
            adjacency[a].append(b)
            adjacency[b].append(a)
        for kind, devices in model.devices.items():
            for a, gate, b in devices.values():
                if high[gate] == (kind == "n"):
                    adjacency[a].append(b)
                    adjacency[b].append(a)

        for output, expected in (("ref0", f"t{code + (code & 1)}"), ("ref1", f"t{code | 1}")):
            reached = walk(adjacency, output)
            taps = sorted((node for node in reached if TAP.fullmatch(node)), key=tap_order)
            supplies = sorted(reached & SUPPLIES)
            if taps != [expected] or supplies:
                found = " ".join(taps + supplies) or "nothing"
                faults.append(Fault(code, output, f"reaches {found}, not {expected} alone"))
    return faults


def summary(faults, shown=20):
    lines = [f"code {fault.code} {fault.subject}: {fault.text}" for fault in faults[:shown]]
    if len(faults) > shown:
        lines.append(f"... {len(faults) - shown} more")
    return "\n".join(lines)


# GENERATED MODEL

def test_dc_model_selects_the_function_taps(deck_tt):
    model = read_deck(deck_tt)
    assert sorted(model.blocks) == list(CODES)
    assert model.supply == pytest.approx(1.8)
    faults = check(model)
    assert not faults, summary(faults)


def test_dc_models_of_all_corners(decks):
    paths = sorted(decks.glob("dc_*.sp"))
    assert len(paths) > 1
    for path in paths:
        model = load(path)
        assert sorted(model.blocks) == list(CODES), path.name
        faults = check(model)
        assert not faults, f"{path.name}\n{summary(faults)}"


def test_dc_echo_names_the_function_taps(deck_tt):
    echoes = read_deck(deck_tt).echoes
    for code in CODES:
        assert echoes[code] == (f"t{code + (code & 1)}", f"t{code | 1}"), code


# GENERATOR REFUSALS

@pytest.mark.parametrize("setting", ["nokit_size=3", "array_wn=abc", "array_wn", "=3"])
def test_generator_refuses_bad_setting(tmp_path, setting):
    result = generate(tmp_path / "out", setting, cwd=tmp_path)
    assert result.returncode != 0
    assert f"bad setting '{setting}'" in result.stderr
    assert not (tmp_path / "out" / "dc_tt.sp").exists()


@pytest.mark.parametrize("setting", ["array_wn=-3", "array_wn=Inf", "array_wn=0x10", "array_wn=nan"])
def test_generator_refuses_size_that_is_no_size(tmp_path, setting):
    result = generate(tmp_path / "out", setting, cwd=tmp_path)
    assert result.returncode != 0
    assert f"bad setting '{setting}'" in result.stderr
    assert not (tmp_path / "out").exists()


def test_generator_needs_outdir(tmp_path):
    result = generate(cwd=tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr
    assert not list(tmp_path.iterdir())


def test_generator_needs_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "STUDY_CAPS")}
    result = generate(tmp_path / "out", cwd=tmp_path, environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not (tmp_path / "out" / "dc_tt.sp").exists()


# PLANTED FAULTS

def edit(text, pattern, replacement, count=1):
    edited, made = re.subn(pattern, replacement, text, flags=re.M)
    assert made == count, f"'{pattern}' matched {made} times"
    return edited


def gate(text, element):
    line = re.search(rf"^{element} \S+ (\S+) ", text, re.M)
    assert line, element
    return line.group(1)


def set_gate(text, element, net):
    return edit(text, rf"^({element} \S+ )\S+", rf"\g<1>{net}")


def faulty(faults):
    return {(fault.code, fault.subject) for fault in faults}


def test_swapped_gates_of_a_first_switch(deck_one):
    n_gate, p_gate = gate(deck_one, "xn5_1a"), gate(deck_one, "xp5_1a")
    assert (n_gate, p_gate) == ("gnna_5", "gpna_5")
    text = set_gate(set_gate(deck_one, "xn5_1a", p_gate), "xp5_1a", n_gate)
    # Still complementary, so only the walk sees it: t41 is cut off when row 5 selects it and
    # joined to REF1 when row 5 selects t45.
    assert faulty(check(read_deck(text))) == {(40, "ref1"), (41, "ref1"), (44, "ref1"), (45, "ref1")}


def test_dropped_switch_is_an_open(deck_one):
    text = edit(deck_one, r"^x[np]12_4a .*\n", "", count=2)
    faults = check(read_deck(text))
    assert faulty(faults) == {(99, "ref0"), (100, "ref0")}
    assert all(fault.text == "reaches nothing, not t100 alone" for fault in faults)


def test_dropped_tree_switch_is_an_open(deck_one):
    text = edit(deck_one, r"^x[np]oroot_7_0h .*\n", "", count=2)
    faults = check(read_deck(text))
    assert faulty(faults) == {(code, "ref1") for code in range(128, 256)}


def test_dropped_device_is_unpaired(deck_one):
    text = edit(deck_one, r"^xp12_4a .*\n", "")
    assert check(read_deck(text)) == [Fault(None, "12_4a", "n device without its p device")]


def test_gates_not_complementary(deck_one):
    text = set_gate(deck_one, "xp3_0a", gate(deck_one, "xn3_0a"))
    faults = faulty(check(read_deck(text)))
    assert {code for code, subject in faults if subject == "3_0a"} == set(CODES)
    assert faults - {(code, "3_0a") for code in CODES} == {(27, "ref0"), (28, "ref0"), (31, "ref0")}


def test_tap_joined_to_supply(deck_tt):
    text = edit(deck_tt, r"^\.control$", "vplant t41 vdd 0\n.control")
    faults = check(read_deck(text))
    assert faulty(faults) == {(40, "ref1"), (41, "ref1")}
    assert faults[0].text == "reaches t41 vdd, not t41 alone"


def test_gate_line_not_set(deck_tt):
    start = deck_tt.index('echo "code 6 ')
    line = deck_tt.index("alter vgs dc = ", start)
    text = deck_tt[:line] + deck_tt[deck_tt.index("\n", line) + 1:]
    assert check(read_deck(text)) == [Fault(7, "vgs", "gate line not set")]


# GARBLED DECKS

def test_missing_deck(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path / "dc_tt.sp")


@pytest.mark.parametrize("pattern, replacement", [
    (r"^\.control$", ".ctrl"),
    (r"^\.param vsup=.*$", ".param vdd=1.8"),
    (r"^\.param vsup=.*$", ".param vsup=high"),
    (r"^alter vgs dc = 0\.0$", "alter vgs dc = low"),
    (r"^alter vgs dc = 0\.0$", "alter vgz dc = 0.0"),
    (r"^op$", "tran 1n 1u"),
    (r'^echo "code 7 ', 'echo "code 6 '),
    (r"^(xn5_1a \S+ )gnna_5 ", r"\g<1>nonet "),
], ids=["no_control", "no_vsup", "word_vsup", "word_level", "unknown_source", "no_op",
        "code_twice", "gate_without_source"])
def test_garbled_deck(deck_one, pattern, replacement):
    made = len(re.findall(pattern, deck_one, re.M))
    assert made >= 1, pattern
    text = edit(deck_one, pattern, replacement, count=made)
    with pytest.raises(ModelError):
        check(read_deck(text))


def test_no_switches(deck_tt):
    text = edit(deck_tt, r"^x[np]\S+ .*\n", "", count=len(re.findall(r"^x[np]\S+ ", deck_tt, re.M)))
    with pytest.raises(ModelError):
        read_deck(text)


# EXTRACTED WIRING

def caps_text():
    """A wiring file with every node of the model, each with its own value, and one coupling."""
    from measure.extracted_caps import node_names
    nodes = sorted(node_names().values())
    lines = ["# wiring of every node"] + [f"{node} {index + 1}.5" for index, node in enumerate(nodes)]
    return "\n".join(lines + ["t40 t41 0.75"]) + "\n"


def generate_with_caps(tmp_path, text):
    path = tmp_path / "caps.txt"
    path.write_text(text)
    environment = dict(os.environ, STUDY_CAPS=str(path))
    return generate(tmp_path / "decks", cwd=tmp_path, codes=[0], environment=environment)


def test_extracted_wiring_in_the_model(tmp_path):
    result = generate_with_caps(tmp_path, caps_text())
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "decks" / "settle_tt.sp").read_text()
    ground = re.search(r"^t40 (\S+)$", caps_text(), re.M).group(1)
    assert f"cw_t40 t40 0 {ground}f" in deck
    coupled = re.search(r"^(\w+) (\w+) (\S+)$", caps_text(), re.M)
    assert f"cc_{coupled[1]}_{coupled[2]} {coupled[1]} {coupled[2]} {coupled[3]}f" in deck
    assert re.search(r"^cw_m31_8 m31_8 0 ", deck, re.M)


def test_wiring_file_lacking_a_node_fails(tmp_path):
    text = re.sub(r"^m7_3 \S+\n", "", caps_text(), flags=re.M)
    result = generate_with_caps(tmp_path, text)
    assert result.returncode != 0
    assert "m7_3" in result.stderr


@pytest.mark.parametrize("line", ["t40 4fF", "t40", "t40 t41 t42 1.0", "t40 -1.0"])
def test_garbled_wiring_line_fails(tmp_path, line):
    result = generate_with_caps(tmp_path, caps_text() + line + "\n")
    assert result.returncode != 0
    assert line in result.stderr


def test_empty_wiring_file_fails(tmp_path):
    result = generate_with_caps(tmp_path, "# nothing\n")
    assert result.returncode != 0
    assert "no capacitance" in result.stderr


def test_missing_wiring_file_fails(tmp_path):
    environment = dict(os.environ, STUDY_CAPS=str(tmp_path / "absent.txt"))
    result = generate(tmp_path / "decks", cwd=tmp_path, codes=[0], environment=environment)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


# DESIGN TABLES

DESIGNS = ROOT / "benches/study/designs"
ARRAY_SWITCH = re.compile(r"(\d+)_\d+([ab])")
TREE_SWITCH = re.compile(r"[eo]g(\d)_([345])_\d+[lh]")
ROOT_SWITCH = re.compile(r"[eo]root_([67])_(\d)([lh])")


def read_design(path):
    """{(stage, group): (wn, wp, lp)} of a design table."""
    table = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            stage, group, wn, wp, lp = line.split()
            table[stage, int(group)] = (float(wn), float(wp), float(lp))
    return table


def switch_place(switch):
    """(stage, group) of a switch of the model, from its name."""
    if match := ARRAY_SWITCH.fullmatch(switch):
        return ("array" if match[2] == "a" else "array2"), int(match[1]) // 8
    if match := TREE_SWITCH.fullmatch(switch):
        return f"tree{match[2]}", int(match[1])
    if match := ROOT_SWITCH.fullmatch(switch):
        pair, side = int(match[2]), int(match[3] == "h")
        return f"root{match[1]}", (2 * pair + side if match[1] == "6" else side)
    raise ModelError(f"{switch} is no switch of the model")


def design_faults(model, table):
    """Switches whose devices are not those of the table: an n or p device present where
    the table gives it no width, or missing where it does."""
    faults = []
    switches = model.devices["n"].keys() | model.devices["p"].keys()
    for switch in sorted(switches):
        wn, wp, _ = table[switch_place(switch)]
        for kind, width in (("n", wn), ("p", wp)):
            present = switch in model.devices[kind]
            if present != (width > 0):
                faults.append(Fault(None, switch, f"{kind} device {'present' if present else 'missing'}"))
    return faults


def generate_design(tmp_path, table_text, *settings):
    path = tmp_path / "design.txt"
    path.write_text(table_text)
    environment = {key: value for key, value in os.environ.items() if key != "STUDY_CAPS"}
    environment["STUDY_DESIGN"] = str(path)
    return generate(tmp_path / "decks", *settings, cwd=tmp_path, codes=CODES, environment=environment)


@pytest.fixture(scope="module")
def deck_a(tmp_path_factory):
    work = tmp_path_factory.mktemp("study_a")
    result = generate_design(work, (DESIGNS / "a.txt").read_text())
    assert result.returncode == 0, result.stderr
    return (work / "decks" / "dc_tt.sp").read_text()


def test_first_design_table_is_the_default(tmp_path, decks):
    result = generate_design(tmp_path, (DESIGNS / "first.txt").read_text())
    assert result.returncode == 0, result.stderr
    for name in ("dc_tt.sp", "settle_ss_lv.sp", "dc_ff_lv_reshigh.sp"):
        assert (tmp_path / "decks" / name).read_text() == (decks / name).read_text(), name


def test_one_device_switches_select_the_function_taps(deck_a):
    model = read_deck(deck_a)
    assert sorted(model.blocks) == list(CODES)
    faults = check(model, paired=False)
    assert not faults, summary(faults)
    assert not design_faults(model, read_design(DESIGNS / "a.txt"))
    # group 0 has no p-device, the top group's array p-devices are 1 um long
    assert not any(switch_place(switch)[1] == 0 and switch_place(switch)[0] != "root7"
                   for switch in model.devices["p"])
    assert re.search(r"^xp31_0a .* l=1\.0 ", deck_a, re.M)


def test_dropped_device_against_the_design(deck_a):
    text = edit(deck_a, r"^xp12_4a .*\n", "")
    assert design_faults(read_deck(text), read_design(DESIGNS / "a.txt")) == [
        Fault(None, "12_4a", "p device missing")]


def test_device_the_design_leaves_out(deck_a):
    text = edit(deck_a, r"^(xn3_0a (\S+) \S+ (\S+) .*)$", r"\1\nxp3_0a \2 gpa0_3 \3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1")
    assert design_faults(read_deck(text), read_design(DESIGNS / "a.txt")) == [
        Fault(None, "3_0a", "p device present")]


def design_text(replace=None, drop=None, add=""):
    lines = []
    for line in (DESIGNS / "a.txt").read_text().splitlines():
        if drop and line.startswith(drop):
            continue
        if replace and line.startswith(replace[0]):
            line = replace[1]
        lines.append(line)
    return "\n".join(lines) + "\n" + add


@pytest.mark.parametrize("text, message", [
    (design_text(drop="tree4  2"), "no line for tree4 2"),
    (design_text(add="tree4  2 5 10 0.35\n"), "gives tree4 2 twice"),
    (design_text(add="tree6  0 5 10 1\n"), "names no switch"),
    (design_text(replace=("root7  1", "root7  2 5 10 1")), "names no switch"),
    (design_text(replace=("array  1", "array  1 0 0 0.35")), "has no device"),
    (design_text(replace=("array  1", "array  1 4 8 0.15")), "shorter than 0.35 um"),
    (design_text(replace=("array  1", "array  1 4 8 0.349")), "shorter than 0.35 um"),
    (design_text(replace=("array  1", "array  1 4 8")), "is not 'stage group wn wp lp'"),
    (design_text(replace=("array  1", "array  1 4 8 0.35 um")), "is not 'stage group wn wp lp'"),
    (design_text(replace=("array  1", "array  1 4 -8 0.35")), "is not 'stage group wn wp lp'"),
    (design_text(replace=("array  1", "array  1 4 8e0 0.35")), "is not 'stage group wn wp lp'"),
], ids=["missing_line", "twice", "unknown_stage", "group_out_of_range", "no_device", "short_p",
        "just_short_p", "four_fields", "trailing_text", "negative", "exponent"])
def test_design_table_refused(tmp_path, text, message):
    result = generate_design(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "decks" / "dc_tt.sp").exists()


def test_missing_design_table_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "STUDY_CAPS"}
    environment["STUDY_DESIGN"] = str(tmp_path / "absent.txt")
    result = generate(tmp_path / "decks", cwd=tmp_path, codes=[0], environment=environment)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


# DESIGN RUNS

RUN_DESIGN = ROOT / "benches/study/run_design.sh"


@pytest.mark.parametrize("design, steps, message", [
    ("absent.txt", "0 127", "no design table"),
    ("a.txt", "0 127 255", "not pairs of codes"),
    ("a.txt", "", "not pairs of codes"),
], ids=["missing_table", "odd_codes", "no_steps"])
def test_run_design_refuses(tmp_path, design, steps, message):
    result = subprocess.run(["bash", str(RUN_DESIGN), str(DESIGNS / design), str(tmp_path / "out"), "ss_lv", steps],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_run_design_refuses_missing_caps(tmp_path):
    # the layout's wiring is the default; a file that is not there stops the run
    environment = dict(os.environ, STUDY_CAPS=str(tmp_path / "absent_caps.txt"))
    result = subprocess.run(["bash", str(RUN_DESIGN), str(DESIGNS / "a.txt"), str(tmp_path / "out"), "ss_lv", "0 127"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "no capacitance file" in result.stderr
    assert not (tmp_path / "out" / "steps_0").exists()


def test_chosen_design_selects_the_function_taps(tmp_path):
    # the design the study chose: the function's taps at every code, the table's devices,
    # and the string at its 1.5 um unit
    result = generate_design(tmp_path, (DESIGNS / "chosen.txt").read_text(), "unit_l=1.5")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "decks" / "dc_tt.sp").read_text()
    model = read_deck(text)
    assert sorted(model.blocks) == list(CODES)
    faults = check(model, paired=False)
    assert not faults, summary(faults)
    assert not design_faults(model, read_design(DESIGNS / "chosen.txt"))
    assert re.search(r"^xr0 t0 t1 0 sky130_fd_pr__res_high_po_5p73 l=1\.5$", text, re.M)


# THE RECIPE'S TABLE

def recipe_table(text):
    """{(stage, group): (wn, wp, lp)} of the switches table in blocks/dac8.tcl."""
    body = re.search(r"^set switches \{\n(.*?)^\}", text, re.S | re.M)
    if not body:
        raise ValueError("blocks/dac8.tcl has no switches table")
    table = {}
    for line in body.group(1).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+\{(.*)\}\s*", line)
        if not match:
            raise ValueError(f"'{line}' is not a stage and its switches")
        for group, spec in enumerate(re.findall(r"\{([^{}]*)\}", match.group(2))):
            table[(match.group(1), group)] = tuple(float(value) for value in spec.split())
    return table


def study_table(text):
    table = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            stage, group, *values = line.split()
            table[(stage, int(group))] = tuple(float(value) for value in values)
    return table


def same_switches(table):
    """The table with the p length of every switch without a p-device left out."""
    return {key: (wn, wp, lp if wp > 0 else None) for key, (wn, wp, lp) in table.items()}


def test_recipe_builds_the_study_chosen_design():
    recipe = (ROOT / "blocks/dac8.tcl").read_text()
    study = study_table((DESIGNS / "chosen.txt").read_text())
    assert len(study) == 26 and same_switches(recipe_table(recipe)) == same_switches(study)
    makefile = (ROOT / "Makefile").read_text()
    unit = re.search(r"^DAC8_SIZES := unit_l=(\S+)$", makefile, re.M).group(1)
    lengths = re.findall(r"^aca::(?:rstring|decoder) .*-length (\S+)", recipe, re.M)
    assert lengths and {float(length) for length in lengths} == {float(unit)}
    assert re.search(r"^DAC8_DESIGN := benches/study/designs/chosen.txt$", makefile, re.M)


@pytest.mark.parametrize("change", [("array2 {{4 0", "array2 {{4 8"), ("{8 10 1}}", "{8 10 0.35}}")],
                         ids=["array2_group0", "root7_upper"])
def test_a_recipe_table_unlike_the_study_differs(change):
    recipe = (ROOT / "blocks/dac8.tcl").read_text()
    assert change[0] in recipe
    changed = recipe.replace(change[0], change[1], 1)
    assert same_switches(recipe_table(changed)) != same_switches(study_table((DESIGNS / "chosen.txt").read_text()))


def test_a_garbled_recipe_table_fails():
    with pytest.raises(ValueError, match="no switches table"):
        recipe_table("aca::decoder -array 3\n")
    with pytest.raises(ValueError, match="not a stage"):
        recipe_table("set switches {\n    array  {4 0 0.35\n}\n")
