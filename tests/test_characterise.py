# ------------------------------------------------------------------------------
# test_characterise.py    Characteriser tests
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis import ROOT, libread
from ignis import characterise as ch
from ignis import reference as ref
from ignis.cells import load

FAM_INPUTS = ["A", "B", "CI"]


# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

def test_slowest_takes_greater_delay_in_either_order():
    assert ch.slowest({(0, 1): 0.20, (1, 0): 0.31}) == (1, 0)
    assert ch.slowest({(0, 1): 0.31, (1, 0): 0.20}) == (0, 1)
    assert ch.slowest({(1, 0): 0.20, (0, 1): 0.31}) == (0, 1)


def test_slowest_breaks_a_tie_by_state_order():
    assert ch.slowest({(1, 1): 0.25, (0, 0): 0.25}) == (0, 0)


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.slowest({})


# ------------------------------------------------------------------------------
# Measurement lines
# ------------------------------------------------------------------------------

OUTPUT = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
>  echo "screen.A_.{$i}.{$j}.Y.d1 = $&m6"
screen.A_.4.4.Y.d1 = 1.53E-10
m6                  =  1.53e-10 targ=  2.2e-10 trig=  6.7e-11
leak.0 = 3.46E-12
"""


def test_parse_reads_expected_lines_only():
    values = ch.parse(OUTPUT, ["screen.A_.4.4.Y.d1", "leak.0"])
    assert values == {"screen.A_.4.4.Y.d1": 1.53e-10, "leak.0": 3.46e-12}


def test_parse_fails_on_a_missing_measurement():
    with pytest.raises(ch.CharacteriseError, match="missing: screen.A_.4.4.Y.s1"):
        ch.parse(OUTPUT, ["screen.A_.4.4.Y.d1", "screen.A_.4.4.Y.s1"])


@pytest.mark.parametrize("line", ["leak.0 = ", "leak.0 = 1.2.3", "leak.0 = nan-ish"])
def test_parse_fails_on_a_garbled_measurement(line):
    with pytest.raises(ch.CharacteriseError, match="leak.0 is garbled"):
        ch.parse(line + "\n", ["leak.0"])


def test_parse_fails_on_a_repeated_measurement():
    with pytest.raises(ch.CharacteriseError, match="twice"):
        ch.parse("leak.0 = 1\nleak.0 = 2\n", ["leak.0"])


def test_ngspice_errors_are_found():
    assert ch.errors("Error: &m3: no such variable.\nfine\n") == ["Error: &m3: no such variable."]
    assert ch.errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


# ------------------------------------------------------------------------------
# Functions and arcs
# ------------------------------------------------------------------------------

def test_evaluate_follows_the_cell_functions():
    carry, total = load("FAM_X1").function["CO"], load("FAM_X1").function["S"]
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                values = {"A": a, "B": b, "CI": c}
                assert ch.evaluate(carry, values) == (a + b + c) // 2
                assert ch.evaluate(total, values) == (a + b + c) % 2
    assert ch.evaluate("!A", {"A": 0}) == 1


@pytest.mark.parametrize("expression, message", [
    ("A&B|CI", "mixes"), ("(A&B", "unclosed"), ("A&", "ends early"), ("A&D", "no input"), ("A$B", "cannot read")])
def test_evaluate_refuses_bad_expressions(expression, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.evaluate(expression, {"A": 1, "B": 0, "CI": 1})


def test_fam_arcs_and_whens():
    found = {(a.input, a.output, a.sense): a for a in ch.arcs(FAM_INPUTS, load("FAM_X1").function)}
    assert sorted(found) == sorted(
        [(pin, "CO", "positive_unate") for pin in FAM_INPUTS]
        + [(pin, "S", sense) for pin in FAM_INPUTS for sense in ("positive_unate", "negative_unate")])
    assert found["A", "CO", "positive_unate"].when == "(!B&CI) | (B&!CI)"
    assert found["A", "S", "positive_unate"].when == "(!B&!CI) | (B&CI)"
    assert found["A", "S", "negative_unate"].when == "(!B&CI) | (B&!CI)"
    assert found["CI", "S", "negative_unate"].when == "(!A&B) | (A&!B)"


def test_fam_arc_states_switch_their_output_as_sensed():
    function = load("FAM_X1").function
    for arc in ch.arcs(FAM_INPUTS, function):
        assert len(arc.states) == 2
        for state in arc.states:
            values = dict(zip(arc.sides, state))
            low = ch.evaluate(function[arc.output], {**values, arc.input: 0})
            high = ch.evaluate(function[arc.output], {**values, arc.input: 1})
            assert (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0))
            assert ch.evaluate(arc.when, values) == 1


def test_inverter_arc_has_no_when():
    [arc] = ch.arcs(["A"], {"Y": "!A"})
    assert (arc.sense, arc.when, arc.states) == ("negative_unate", None, ((),))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    models = tmp_path / ch.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "FAM_X1.spice"
    netlist.write_text(".subckt FAM_X1 A B CI CO S VPWR VGND\n.ends\n")
    corner = ch.Corner("tt_025C_1v80", "tt", 1.8, 25)
    return ch.Bench("FAM_X1", corner, netlist, FAM_INPUTS, ["CO", "S"], load("FAM_X1").function)


def test_deck_holds_one_session_of_every_vector(bench):
    deck = bench.deck()
    assert "set num_threads=1" in deck
    assert ".lib \"" in deck and ch.MODELS + "\" tt" in deck
    assert "Xcell A B CI CO S VPWR VGND FAM_X1" in deck
    assert ".option klu method=trap " in deck and " trtol=0.3 " in deck
    assert len([line for line in deck.splitlines() if line.startswith("tran ")]) == 12
    assert deck.splitlines().count("op") == 8
    assert "reset" not in deck and "alterparam" not in deck


def pwl(line):
    """(pin, [(time, volts)]) of an alter line."""
    words = line.split()
    numbers = [float(word) for word in words[words.index("[") + 1:words.index("]")]]
    return words[1][len("@vin_"):-len("[pwl]")], list(zip(numbers[::2], numbers[1::2]))


def test_each_vector_moves_one_input_with_both_edges(bench):
    for vector in bench.vectors():
        waves = dict(map(pwl, bench.sources(vector.levels(bench.inputs, 0), vector.input, 0.1e-9, 2e-9)))
        moving = [pin for pin, corners in waves.items() if len({volts for _, volts in corners}) > 1]
        assert moving == [vector.input.lower()]
        assert [volts for _, volts in waves[moving[0]]] == [0, 0, 1.8, 1.8, 0]
        times = {tuple(time for time, _ in corners) for corners in waves.values()}
        assert times == {(0, 50e-12, 150e-12, 2.05e-9, 2.15e-9)}


def transients(lines):
    """(stop time, maximum step) of every tran line."""
    return [(float(line.split()[2]), float(line.split()[4])) for line in lines if line.startswith("tran ")]


def test_each_point_has_its_own_window_and_step(bench):
    vector = bench.vectors()[0]
    settles = [1e-9, 1e-9, 1e-9, 1e-9, 2e-9, 5e-9]
    runs = transients(bench.vector_block(vector, [(0, 0), (5, 5)], settles, "sweep"))
    for (i, j), (stop, step) in zip([(0, 0), (5, 5)], runs):
        hold = ch.SLEWS_NS[i] * 1e-9 / 0.6 + settles[j]
        assert stop == pytest.approx(50e-12 + 2 * hold)
        assert step == pytest.approx(hold / ch.STEPS_PER_WINDOW, rel=1e-3)
    assert runs[1][1] > 5 * runs[0][1]


def test_step_follows_the_output_slew_only_above_the_screening_load(bench):
    screened = ch.LOADS_PF[ch.SCREEN[1]]
    assert bench.max_step(4e-9, screened, 100e-12) == pytest.approx(4e-9 / ch.STEPS_PER_WINDOW)
    assert bench.max_step(4e-9, screened * 1.01, 100e-12) == pytest.approx(100e-12 * 1.01 / ch.STEPS_PER_SLEW)
    assert bench.max_step(4e-9, screened * 1.01) == pytest.approx(4e-9 / ch.STEPS_PER_WINDOW)


def test_step_takes_the_shorter_of_window_and_slew(bench):
    heavy = ch.LOADS_PF[-1]
    slew_first = bench.max_step(20e-9, heavy, 100e-12)
    window_first = bench.max_step(1e-9, heavy, 100e-12)
    assert slew_first == pytest.approx(100e-12 * heavy / ch.LOADS_PF[ch.SCREEN[1]] / ch.STEPS_PER_SLEW)
    assert window_first == pytest.approx(1e-9 / ch.STEPS_PER_WINDOW)


def test_reference_bench_steps_one_picosecond(bench):
    reference = ch.Bench("FAM_X1", bench.corner, bench.netlist, FAM_INPUTS, ["CO", "S"], load("FAM_X1").function,
                         integration=ch.REFERENCE)
    runs = transients(reference.vector_block(reference.vectors()[0], [(5, 5)], [5e-9] * 6, "check"))
    assert runs[0][1] == pytest.approx(1e-12)
    assert ".option klu method=gear " in reference.deck()


def test_missing_models_fail(bench, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(ch.CharacteriseError, match="no models"):
        bench.deck()


def test_unsettled_output_fails(bench):
    vector = ch.Vector("A", ("B", "CI"), (1, 0))
    key = "sweep.A_10.6.6"
    values = {f"{key}.CO.v1": 1.8, f"{key}.CO.v2": 0.0, f"{key}.S.v1": 0.0, f"{key}.S.v2": 1.8}
    ch.check_settled(bench, vector, values, "sweep", [(5, 5)])
    values[f"{key}.S.v2"] = 1.7
    with pytest.raises(ch.CharacteriseError, match="S at 1.7 V, not 1.8 V"):
        ch.check_settled(bench, vector, values, "sweep", [(5, 5)])


@pytest.mark.parametrize("carry, total", [((300e-12, 90e-12), (200e-12, 150e-12)), ((200e-12, 150e-12), (300e-12, 90e-12))])
def test_settling_takes_the_vector_own_slowest_output(bench, carry, total):
    vector = ch.Vector("A", ("B", "CI"), (0, 1))
    key = f"screen.A_01.{ch.SCREEN[0] + 1}.{ch.SCREEN[1] + 1}"
    values = {}
    for output, (delay, slew) in (("CO", carry), ("S", total)):
        for edge in "12":
            values[f"{key}.{output}.d{edge}"] = delay
            values[f"{key}.{output}.s{edge}"] = slew
    settles, slew = ch.settling(bench, vector, values)
    assert slew == 150e-12
    assert settles[0] == pytest.approx(300e-12 + ch.SETTLE_SLEWS * 150e-12)
    heavy = ch.LOADS_PF[-1] / ch.LOADS_PF[ch.SCREEN[1]]
    assert settles[-1] == pytest.approx(300e-12 + ch.SETTLE_SLEWS * 150e-12 * heavy)


def test_unknown_corner_fails():
    with pytest.raises(ch.CharacteriseError, match="no corner ff_nokit"):
        ch.corner("ff_nokit")


# ------------------------------------------------------------------------------
# Corners from the configuration and its includes
# ------------------------------------------------------------------------------

LIMITS_TEXT = """\
[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
"""


def configuration(tmp_path, text, limits=LIMITS_TEXT):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "limits.toml").write_text(limits)
    path = tmp_path / "signoff" / "config.toml"
    path.write_text('include = "signoff/limits.toml"\n\n' + text)
    return path


def test_corner_defined_only_in_the_configuration(tmp_path):
    path = configuration(tmp_path, '[[corner]]\nname = "ff_n40C_1v95"\nprocess = "ff"\nvdd = 1.95\ntemp = -40\n'
                                   'lib = ["lib/ignis__ff_n40C_1v95.lib"]\n')
    assert ch.corner("ff_n40C_1v95", path, tmp_path) == ch.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    assert ch.corner("tt_025C_1v80", path, tmp_path).vdd == 1.80


def test_corner_adds_up_over_the_included_file(tmp_path):
    path = configuration(tmp_path, '[[corner]]\nname = "tt_025C_1v80"\nlib = ["lib/ignis__tt_025C_1v80.lib"]\n')
    assert ch.configuration_corners(path, tmp_path)["tt_025C_1v80"]["lib"] == ["lib/ignis__tt_025C_1v80.lib"]
    assert ch.corner("tt_025C_1v80", path, tmp_path).process == "tt"


def test_committed_configuration_holds_the_fast_corner():
    assert ch.corner("ff_n40C_1v95") == ch.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    assert ch.corner("ss_n40C_1v60").vdd == 1.60


def test_corner_given_two_values_fails(tmp_path):
    path = configuration(tmp_path, '[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.75\n')
    with pytest.raises(ch.CharacteriseError, match="vdd is 1.75 in one file and 1.8 in .*limits.toml"):
        ch.corner("tt_025C_1v80", path, tmp_path)


def test_corner_without_its_conditions_fails(tmp_path):
    path = configuration(tmp_path, '[[corner]]\nname = "ff_n40C_1v95"\nlib = ["x.lib"]\n')
    with pytest.raises(ch.CharacteriseError, match="has no 'process'"):
        ch.corner("ff_n40C_1v95", path, tmp_path)


def test_missing_include_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('include = "signoff/absent.toml"\n')
    with pytest.raises(ch.CharacteriseError, match="no configuration file at .*absent.toml"):
        ch.corner("tt_025C_1v80", path, tmp_path)


def test_garbled_configuration_fails(tmp_path):
    path = configuration(tmp_path, "[[corner]\nname = 1\n")
    with pytest.raises(ch.CharacteriseError, match="config.toml"):
        ch.corner("tt_025C_1v80", path, tmp_path)


# ------------------------------------------------------------------------------
# Index
# ------------------------------------------------------------------------------

def test_index_is_six_by_six_and_rising():
    for index in (ch.SLEWS_NS, ch.LOADS_PF):
        assert len(index) == 6
        assert all(a < b for a, b in zip(index, index[1:]))
    assert 0 <= ch.SCREEN[0] < 6 and 0 <= ch.SCREEN[1] < 6


# ------------------------------------------------------------------------------
# One run on the schematic
# ------------------------------------------------------------------------------

def test_inverter_schematic_run(tmp_path):
    result = ch.characterise("INV_X1", "tt_025C_1v80", "schematic", folder=tmp_path)
    [arc] = result["arcs"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc[name]
        assert len(table) == 6 and all(len(row) == 6 for row in table)
        assert all(a < b for row in table for a, b in zip(row, row[1:])), name
    assert 1.5e-3 < result["capacitance_pf"]["A"]["rise"] < 3e-3
    assert len(result["leakage_nw"]) == 2
    assert (tmp_path / "ngspice.log").is_file()
    assert (tmp_path / ".spiceinit").read_text() == ch.KIT_MODE
    assert 0 < result["ngspice_cpu_seconds"] <= result["seconds"]
    assert result["transients"] == 1 + 6 * 6 - 1


# ------------------------------------------------------------------------------
# Worst over side states at a table point
# ------------------------------------------------------------------------------

def test_greatest_takes_delay_and_transition_from_different_states_in_either_order():
    # One state with the long delay, the other with the slow edge, as a degraded XNOR node gives.
    first = {(0, 1): (2.4e-9, 79e-12, 1.0), (1, 0): (1.3e-9, 1.12e-9, 3.0)}
    second = {(1, 0): (1.3e-9, 1.12e-9, 3.0), (0, 1): (2.4e-9, 79e-12, 1.0)}
    for figures in (first, second):
        assert ch.greatest(figures) == (2.4e-9, 1.12e-9, 3.0, (0, 1))


def test_greatest_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.greatest({})


def test_input_capacitance_is_the_greatest_state_in_either_order():
    assert ch.input_capacitance([0.0087, 0.0102], [0.0090, 0.0085]) == {"rise": 0.0102, "fall": 0.0090}
    assert ch.input_capacitance([0.0102, 0.0087], [0.0085, 0.0090]) == {"rise": 0.0102, "fall": 0.0090}


def test_input_capacitance_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.input_capacitance([], [0.001])


def test_parse_fails_on_a_measurement_that_is_not_a_number():
    with pytest.raises(ch.CharacteriseError, match="leak.0 is not a number"):
        ch.parse("leak.0 = nan\n", ["leak.0"])


# ------------------------------------------------------------------------------
# Committed Liberty against a run in the kit's mode
# ------------------------------------------------------------------------------

KIT_TOLERANCE = 0.05
KIT_FLOOR_NS = 0.002
KIT_SPINIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def kit_mode_delay(folder, corner_name, slew_ns, load_pf, netlist=ROOT / "build" / "extracted" / "INV_X1.spice"):
    """INV_X1 A to Y rise delay (ns) after one straight falling ramp on A, with the kit's own spinit."""
    if not netlist.is_file():
        raise ch.CharacteriseError(f"no netlist at {netlist}; signoff extract writes it")
    entry = ch.corner(corner_name)
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.lower().startswith(".subckt inv_x1 "))
    vdd, ramp = entry.vdd, slew_ns / 0.6 * 1e-9
    lines = [f"* INV_X1 rise at {corner_name} in the kit's mode", *ref.models(entry.process),
             f".temp {entry.temp:g}", f".include \"{netlist}\"",
             f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0",
             f"Vin A 0 PWL(0 {vdd:g} 0.2n {vdd:g} {0.2e-9 + ramp:.9g} 0)",
             f"Xcell {' '.join(ports)} INV_X1", f"Cload Y 0 {load_pf:g}p",
             ".control", "set num_threads=1", "tran 1p 4n 0 1p",
             f"meas tran delay trig v(a) val={vdd / 2:g} fall=1 targ v(y) val={vdd / 2:g} rise=1",
             "echo \"delay = $&delay\"", ".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines))
    shutil.copyfile(KIT_SPINIT, folder / ".spiceinit")
    text = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    (folder / "ngspice.log").write_text(text)
    ch.check_errors(text, folder)
    return ch.parse(text, ["delay"])["delay"] * 1e9


def liberty_rise(corner_name, slew_ns, load_pf):
    library = libread.Library(ROOT / "lib" / f"ignis__{corner_name}.lib")
    [timing] = [group for group in library.pin("INV_X1", "Y").all("timing") if group.get("related_pin") == "A"]
    [table] = timing.all("cell_rise")
    return library.table(table).at(slew_ns, load_pf)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"])
def test_fast_heavy_rise_matches_a_run_in_the_kit_mode(tmp_path, corner):
    slew, load = ch.SLEWS_NS[0], ch.LOADS_PF[-1]
    simulated = kit_mode_delay(tmp_path, corner, slew, load)
    tabled = liberty_rise(corner, slew, load)
    assert abs(tabled - simulated) <= max(KIT_TOLERANCE * simulated, KIT_FLOOR_NS), (tabled, simulated)


def test_kit_mode_run_without_a_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no netlist"):
        kit_mode_delay(tmp_path, "ff_n40C_1v95", 0.01, 0.1, netlist=tmp_path / "INV_X1.spice")


def test_characterisers_take_every_setting_of_the_kit_spinit():
    kit = [line.split() for line in KIT_SPINIT.read_text().splitlines() if line.startswith("set ")]
    assert sorted(line.split() for line in ch.KIT_MODE.splitlines()) == sorted(kit)
