# ------------------------------------------------------------------------------
# test_reference.py    Reference bench, its figures and its cross-checks
# ------------------------------------------------------------------------------

import itertools
import json
import os
import re
from pathlib import Path

import pytest

from ignis import ROOT, datasheet
from ignis import reference as ref

STANDIN = ROOT / "tests" / "cases" / "reference_standin.spice"
CASES = ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"

DELAY_TOLERANCE = 0.05
POWER_TOLERANCE = 0.30


# ------------------------------------------------------------------------------
# Sequence and deck
# ------------------------------------------------------------------------------

def test_sequence_holds_every_ordered_pair_once():
    states = ref.sequence()
    assert len(states) == 64
    assert sorted(ref.pairs(states)) == sorted(itertools.product(range(8), repeat=2))


def test_committed_deck_is_the_generators():
    assert ref.DECK.read_text() == ref.deck(), "benches/reference.sp differs: python3 -m ignis.reference deck"


def pwl(text, name):
    """(time ns, level 0 or 1) corners of a source of the deck, continuation lines joined."""
    found, inside = [], False
    for line in text.splitlines():
        if line.startswith(f"V{name} "):
            inside = True
            line = line.split("PWL(", 1)[1]
        elif not (inside and line.startswith("+")):
            inside = False
            continue
        for at, value in re.findall(r"(\S+) (\{vdd\}|0)", line.lstrip("+").replace(")", "")):
            found.append((float(at.removesuffix("n")), int(value == "{vdd}")))
    return found


def level_at(corners, time_ns):
    level = corners[0][1]
    for at, value in corners:
        if at <= time_ns:
            level = value
    return level


def test_sources_step_through_the_sequence_one_vector_a_slot():
    text = ref.DECK.read_text()
    states = ref.sequence()
    for inverted in (False, True):
        for pin in ref.PINS:
            corners = pwl(text, f"src_{pin}{'_n' if inverted else ''}")
            assert corners, f"no source for {pin}"
            for k, start in enumerate(ref.starts()):
                expect = ref.bits(states[k])[pin] ^ inverted
                assert level_at(corners, start + ref.SLOT_NS - 0.001) == expect, f"{pin} in vector {k}"
            for at, _ in corners[1:]:
                offset = (at - ref.START_NS) % ref.SLOT_NS
                assert offset < ref.WINDOW_NS / 2, f"{pin} has an edge {offset:g} ns into its slot"


def test_every_adder_adds_the_same_numbers():
    for state in range(8):
        sums = {ref.expected(adder, state)["sum"] for adder in ref.ADDERS.values()}
        assert len(sums) == 1
        carries = {key: ref.expected(adder, state)["carry"] for key, adder in ref.ADDERS.items()}
        assert carries["fah"] == 1 - carries["fam"] == 1 - carries["fahn"] == 1 - carries["fa1"]


def test_a_cell_that_does_not_add_fails():
    broken = ref.Adder("fam", "FAM_X1", {"A": "a", "B": "b", "CI": "ci", "CO": "sum", "S": "carry",
                                         "VPWR": "power", "VGND": "ground"}, "FAM_X1")
    with pytest.raises(ref.ReferenceError, match="sum of"):
        ref.check_functions([broken])


@pytest.mark.parametrize("cell", sorted(ref.KIT_PORTS))
def test_kit_ports_follow_the_kit_netlist(cell):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    line = next(line for line in netlist.read_text().splitlines()
                if line.startswith(f".subckt {cell} "))
    assert line.split()[2:] == ref.KIT_PORTS[cell]


def test_an_instance_with_a_port_left_over_fails():
    with pytest.raises(ref.ReferenceError, match="no net for INV_X1 port"):
        ref.instance("Xone", "INV_X1", {"A": "a", "Y": "y", "VPWR": "vdd"})


# ------------------------------------------------------------------------------
# Figures on stand-in adders
# ------------------------------------------------------------------------------

# Runs that judge no delay take a 50 ps bound on the step, to save time. The
# stand-in's edges come from behavioural sources, whose error trtol does not
# see, and at the bench's own setting its carry read 162.8 ps for a planted
# 150 ps. The delay tests therefore bound the step at 10 ps, at which the
# stand-in keeps its planted delays. The bench's setting is held on the
# extracted cells by the single-edge test below.
STANDIN_STEP_PS = 50
DELAY_STEP_PS = 10


def standin(tmp_path, keys, deck=None, step_ps=STANDIN_STEP_PS, **planted):
    text = deck or ref.deck(keys, step_ps=step_ps)
    lines = ref.header(CORNER, keys, standin=STANDIN)
    if planted:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in planted.items()))
    return ref.run(ref.assemble(text, lines), tmp_path)


def edge(states, k, output):
    """Direction of the true output in vector k: rise or fall."""
    total = sum(ref.bits(states[k]).values())
    level = total & 1 if output == "sum" else int(total >= 2)
    return "rise" if level else "fall"


@pytest.mark.parametrize("rise, fall", [(300, 150), (150, 300)])
def test_worst_delay_is_the_greatest_in_either_order(tmp_path, rise, fall):
    keys = ("fam",)
    text = standin(tmp_path, keys, step_ps=DELAY_STEP_PS, sum_rise=f"{rise}p", sum_fall=f"{fall}p",
                   carry_rise=f"{fall / 2:g}p", carry_fall=f"{rise / 2:g}p")
    figures = ref.figures(text, keys)
    states = ref.sequence()
    worst = max(rise, fall)
    # The earliest input pin of a vector crosses up to 8 ps before the last, and
    # the stand-in's logic turns within 2.5 ps of a pin's 50% point.
    spread = 8 + 2.5
    assert worst <= figures["fam_sum_ps"] <= worst + spread
    assert worst / 2 <= figures["fam_carry_ps"] <= worst / 2 + spread
    slower = "rise" if rise > fall else "fall"
    assert edge(states, int(figures["fam_sum_vector"]), "sum") == slower
    assert edge(states, int(figures["fam_carry_vector"]), "carry") != slower


def test_ratios_just_over_one(tmp_path):
    keys = ("fam", "fa1")
    figures = ref.figures(standin(tmp_path, keys, kit_scale=0.99), keys)
    for what in ("sum", "carry", "power"):
        assert 1.0 < figures[f"fam_{what}_ratio"] < 1.02, what
    assert figures["fam_pdp_ratio"] > 1.0


def test_power_is_the_mean_supply_power(tmp_path):
    keys = ("fam",)
    figures = ref.figures(standin(tmp_path, keys, leak="2u"), keys)
    vdd = ref.corner(CORNER).vdd
    assert figures["fam_power_uw"] == pytest.approx(2 * vdd, rel=0.01)
    pdp = (figures["fam_power_uw"] + figures["fam_drive_uw"]) * figures["fam_sum_ps"]
    assert figures["fam_pdp_aj"] == pytest.approx(pdp, rel=1e-3)


def moved(states, k, shift_ns):
    times = ref.starts(len(states))
    times[k] += shift_ns
    return times


@pytest.mark.parametrize("case, message", [
    ("half a slot late", "found no edge|out of interval"),
    ("swapped with the next", "level"),
])
def test_a_drifted_vector_fails_the_bench(tmp_path, case, message):
    keys = ("fam",)
    states = list(ref.sequence())
    if case == "half a slot late":
        text = ref.deck(keys, vector_starts=moved(states, 20, ref.SLOT_NS / 2), step_ps=STANDIN_STEP_PS)
    else:
        states[20], states[21] = states[21], states[20]
        text = ref.deck(keys, states=states, step_ps=STANDIN_STEP_PS)
    with pytest.raises(ref.ReferenceError, match=message):
        standin(tmp_path, keys, deck=text)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def good_text(keys=("fam",)):
    return "".join(f"{name} = 1\n" for name in ref.figure_names(keys))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("fam_sum_ps = 1\n", ""), "missing: fam_sum_ps"),
    (lambda text: text.replace("fam_sum_ps = 1", "fam_sum_ps = "), "garbled"),
    (lambda text: text.replace("fam_sum_ps = 1", "fam_sum_ps = 3x"), "garbled"),
    (lambda text: text.replace("fam_sum_ps = 1", "fam_sum_ps = nan"), "not a number"),
    (lambda text: text + "fam_sum_ps = 2\n", "printed twice"),
])
def test_a_missing_or_garbled_figure_fails(change, message):
    assert ref.figures(good_text(), ("fam",))
    with pytest.raises(ref.ReferenceError, match=message):
        ref.figures(change(good_text()), ("fam",))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ref.ReferenceError, match="no netlist at"):
        ref.header(CORNER, ("fam",), folder=tmp_path)
    with pytest.raises(ref.ReferenceError, match="no netlist at"):
        ref.read_netlist(tmp_path / "FAM_X1.spice", "FAM_X1")


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "ONE.spice"
    path.write_text(".subckt ONE A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=x l=0.15\n.ends ONE\n")
    with pytest.raises(ref.ReferenceError, match="cannot read"):
        ref.read_netlist(path, "ONE")
    path.write_text(".subckt ONE A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ref.ReferenceError, match="no complete"):
        ref.read_netlist(path, "ONE")


def test_a_missing_model_section_fails():
    with pytest.raises(ref.ReferenceError, match="no section nokit"):
        ref.models("nokit")


# ------------------------------------------------------------------------------
# Power estimate parts
# ------------------------------------------------------------------------------

def test_net_capacitance_counts_wiring_and_devices(tmp_path):
    path = tmp_path / "ONE.spice"
    path.write_text(".subckt ONE A Y VPWR VGND\n"
                    "X0 Y__p1 A__p2 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15\n"
                    "R0 Y Y__p1 10\n"
                    "C0 Y__p1 VGND 1e-15\n"
                    "C1 A Y 2e-15\n"
                    ".ends ONE\n")
    netlist = ref.read_netlist(path, "ONE")
    units = {"sky130_fd_pr__nfet_01v8": ref.Units(gate=1e-15, area=1e-15, perimeter=0.1e-15, width=0.5e-15)}
    assert ref.net_capacitance(netlist, "Y", units) == pytest.approx(1e-15 + 2e-15 + 0.2e-15 + 0.2e-15 + 0.5e-15)
    assert ref.net_capacitance(netlist, "A", units) == pytest.approx(2e-15 + 1e-15)


def test_a_device_of_another_length_fails(tmp_path):
    path = tmp_path / "ONE.spice"
    path.write_text(".subckt ONE A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends ONE\n")
    units = {"sky130_fd_pr__nfet_01v8": ref.Units(1e-15, 1e-15, 1e-16, 1e-16)}
    with pytest.raises(ref.ReferenceError, match="calibrated at"):
        ref.net_capacitance(ref.read_netlist(path, "ONE"), "A", units)


def test_pass_gate_held_on_joins_its_nets():
    netlist = ref.Netlist("X", ["A", "B"], [
        ref.Device("X0", "sky130_fd_pr__nfet_01v8", {"d": "xnor", "g": "B", "s": "A", "b": "VGND"}, 1, 0.15, {}, {}),
        ref.Device("X1", "sky130_fd_pr__pfet_01v8", {"d": "y", "g": "B", "s": "VPWR", "b": "VPWR"}, 1, 0.15, {}, {}),
    ], [])
    root = ref.joined(netlist, {"B": 1})
    assert root("xnor") == root("A") and root("y") != root("VPWR")
    root = ref.joined(netlist, {"B": 0})
    assert root("xnor") != root("A") and root("y") == root("VPWR")


def test_dynamic_power_counts_each_rise_once():
    nets = [ref.Counted("n", 1e-15, "one net")]
    # the net is high in odd states only, so it rises in every pair from even to odd
    levels = {(state, 0): 1.8 * (state & 1) for state in range(8)}
    states = ref.sequence()
    rises = sum(1 for before, after in ref.pairs(states) if after & 1 and not before & 1)
    expect = rises * 1e-15 * 1.8 * 1.8 / (64 * ref.SLOT_NS * 1e-9)
    assert ref.dynamic_power(nets, levels, 1.8, states) == pytest.approx(expect)


def test_held_currents_follow_the_operands_of_the_inverted_adder(tmp_path):
    (tmp_path / "FAHN_X1").mkdir()
    path = tmp_path / "FAHN_X1" / f"{CORNER}.json"
    entry = {"state": {"A_N": 1, "B_N": 1, "CI_N": 1}, "from": {"A_N": 0, "B_N": 1, "CI_N": 1}, "after_ns": 20.0,
             "value": 180.0}
    path.write_text(json.dumps({"held_current_na": [entry]}))
    # A_N B_N CI_N = 1 1 1 adds 0 0 0
    assert ref.held_currents(ref.ADDERS["fahn"], CORNER, tmp_path) == {0: pytest.approx(180e-9)}
    path.write_text(json.dumps({"held_current_na": [{**entry, "value": "x"}]}))
    with pytest.raises(ref.ReferenceError, match="no readable"):
        ref.held_currents(ref.ADDERS["fahn"], CORNER, tmp_path)
    path.write_text(json.dumps({"held": []}))
    with pytest.raises(ref.ReferenceError, match="no readable"):
        ref.held_currents(ref.ADDERS["fahn"], CORNER, tmp_path)
    with pytest.raises(ref.ReferenceError, match="no characterisation results"):
        ref.held_currents(ref.ADDERS["fah"], CORNER, tmp_path)


def test_static_power_weights_each_state_by_its_share():
    currents = {state: 800e-9 if state == 0 else 0.0 for state in range(8)}
    assert ref.static_power(currents, 1.8, ref.sequence()) == pytest.approx(800e-9 * 1.8 / 8)


# ------------------------------------------------------------------------------
# Cross-checks of the recorded figures on the extracted cells
# ------------------------------------------------------------------------------

# These read build/extracted, as the bench tests do, and the committed results,
# so a results file left behind by a change to the cells fails here too.

def recorded(cell, corner=CORNER):
    run, found = ref.results()
    assert (corner, cell) in found, f"{ref.RESULTS} has no {cell} at {corner}"
    return found[(corner, cell)]


def test_transition_of_the_first_vector_starts_from_the_held_state():
    states = ref.sequence()
    assert ref.transition(states, 0, 2) == ([states[-1], states[-1], states[0]], "ci")
    assert ref.transition(states, 5, 0) == (states[3:6], "a")
    with pytest.raises(ref.ReferenceError, match="no vector 64"):
        ref.transition(states, 64, 0)
    with pytest.raises(ref.ReferenceError, match="pin 3"):
        ref.transition(states, 3, 3)


@pytest.mark.parametrize("key, output", [("fah", "carry"), ("fa1", "sum")])
def test_worst_delay_matches_a_single_edge(tmp_path, key, output):
    values = recorded(ref.ADDERS[key].cell)
    history, pin = ref.transition(ref.sequence(), values[f"{output}_vector"], values[f"{output}_pin"])
    bench = values[f"{output}_ps"]
    # The run ends well past the recorded delay rather than a whole slot after
    # the edge, which halves its time at a 1 ps step.
    settle = min(ref.SLOT_NS, max(2.0, 3 * bench / 1000))
    text = ref.single_edge(key, history, pin, output, settle_ns=settle)
    alone = ref.parse(ref.run(ref.assemble(text, ref.header(CORNER, (key,))), tmp_path), ["single_ps"])["single_ps"]
    assert abs(bench - alone) <= DELAY_TOLERANCE * alone, f"bench {bench:.1f} ps, single edge {alone:.1f} ps"


@pytest.mark.parametrize("key", ["fah", "fa1"])
def test_power_matches_counted_capacitance(tmp_path, key):
    values = recorded(ref.ADDERS[key].cell)
    found = ref.estimate(key, CORNER, tmp_path)
    expect = (found.dynamic + found.static) * 1e6
    bench = values["power_uw"]
    assert abs(bench - expect) <= POWER_TOLERANCE * expect, \
        f"bench {bench:.3f} uW, counted {found.dynamic * 1e6:.3f} uW and static {found.static * 1e6:.3f} uW"
    inputs = values["drive_uw"]
    assert abs(inputs - found.inputs * 1e6) <= POWER_TOLERANCE * found.inputs * 1e6, \
        f"bench input power {inputs:.3f} uW, counted {found.inputs * 1e6:.3f} uW"


# The counted estimates of the two supplies lie closer together than the
# tolerance, so a bench that read one supply for the other would still pass
# the check above. Listed as a miss (design review, RV5-2).
@pytest.mark.xfail(strict=True, reason="listed miss RV5-2: the 30% power check cannot tell the two supplies apart")
@pytest.mark.parametrize("key", ["fah", "fa1"])
def test_power_check_tells_the_supplies_apart(tmp_path, key):
    values = recorded(ref.ADDERS[key].cell)
    found = ref.estimate(key, CORNER, tmp_path)
    own = (found.dynamic + found.static) * 1e6
    swapped = values["drive_uw"]
    assert abs(swapped - own) > POWER_TOLERANCE * own, \
        f"the input power {swapped:.3f} uW passes for the adder's own {own:.3f} uW"


# ------------------------------------------------------------------------------
# Results file and datasheet table
# ------------------------------------------------------------------------------

RESULTS = CASES / "reference_results.csv"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]


def test_datasheet_table_sets_each_adder_beside_fa_1():
    text = "\n".join(datasheet._bench("FAH_X1", CORNERS, RESULTS))
    row = next(line for line in text.splitlines() if line.startswith("worst carry delay"))
    assert re.split(r"\s{2,}", row.strip())[1:] == ["210.0", "300.0", "0.700", "420.0", "600.0", "0.700"]
    assert "commit 0000000, made-up figures for tests" in text
    assert "Impact of Layout Style and Parasitic Capacitances in Full Adder, section II" in text


def test_hybrid_sum_delay_at_the_slow_corner_is_given_for_the_bench_order():
    note = "greatest over the bench's order of the vectors only"
    assert note in "\n".join(datasheet._bench("FAH_X1", CORNERS, RESULTS, degraded=True))
    assert note not in "\n".join(datasheet._bench("FAM_X1", CORNERS, RESULTS))


def test_datasheet_context_is_read_from_the_document_copy():
    text = "\n".join(datasheet._bench("FAM_X1", CORNERS, RESULTS))
    published = ref.document_figures()
    assert set(published) == {"Static CMOS", "Hybrid"}
    for values in published.values():
        assert f"{values['sum_ps']:g}" in text and f"{values['pdp_aj']:g}" in text
    assert "0.13 um bulk process at 1.2 V" in text


def test_a_document_without_its_table_fails(tmp_path):
    path = tmp_path / "document.txt"
    path.write_text(ref.DOCUMENT.read_text().replace("TABLE I\n", "TABLE\n"))
    with pytest.raises(ref.ReferenceError, match="no TABLE I"):
        ref.document_figures(path)
    path.write_text(ref.DOCUMENT.read_text().replace("| 175 |", "| l75 |"))
    with pytest.raises(ref.ReferenceError, match="garbled"):
        ref.document_figures(path)
    with pytest.raises(ref.ReferenceError, match="no reference document"):
        ref.document_figures(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# run: commit 0000000, made-up figures for tests\n", ""), "no run line"),
    (lambda text: text.replace("tt_025C_1v80,FAH_X1,280,", "tt_025C_1v80,FAH_X1,2x0,"), "garbled"),
    (lambda text: text.replace("tt_025C_1v80,FAH_X1,280,210,", "tt_025C_1v80,FAH_X1,280,"), "fields"),
    (lambda text: text.replace("tt_025C_1v80,FAH_X1,280,", "tt_025C_1v80,FAH_X1,nan,"), "not a number"),
    (lambda text: text.replace("ss_n40C_1v60,sky130_fd_sc_hd__fa_1", "ss_n40C_1v60,FAM_X1"), "given twice"),
])
def test_a_garbled_results_file_fails(tmp_path, change, message):
    path = tmp_path / "reference.csv"
    path.write_text(change(RESULTS.read_text()))
    with pytest.raises(ref.ReferenceError, match=message):
        ref.results(path)


def test_a_results_file_without_fa_1_fails_the_datasheet(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("".join(line for line in RESULTS.read_text().splitlines(keepends=True)
                            if not line.startswith("ss_n40C_1v60,sky130_fd_sc_hd__fa_1")))
    with pytest.raises(datasheet.DatasheetError, match="no figures of sky130_fd_sc_hd__fa_1 at ss_n40C_1v60"):
        datasheet._bench("FAM_X1", CORNERS, path)
    with pytest.raises(datasheet.DatasheetError, match="no reference bench figures"):
        datasheet._bench("FAM_X1", CORNERS, tmp_path / "absent.csv")


HEADS = {"tt_025C_1v80": "* run at tt, 1.8 V, 25 C", "ss_n40C_1v60": "* run at ss, 1.6 V, -40 C"}


def runs_printing(folder, values):
    for corner in CORNERS:
        (folder / corner).mkdir()
        (folder / corner / "run.sp").write_text(HEADS[corner] + "\n.end\n")
        (folder / corner / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_record_writes_what_the_runs_printed(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(ref.figure_names(tuple(ref.ADDERS)))}
    runs_printing(tmp_path, values)
    path = ref.record(tmp_path, tmp_path / "reference.csv", run="commit 1234567, test")
    run, found = ref.results(path)
    assert run == "commit 1234567, test"
    assert found[("ss_n40C_1v60", "FAH_X1")]["carry_ps"] == values["fah_carry_ps"]
    assert found[("tt_025C_1v80", ref.KIT_ADDER)]["pdp_ratio"] == 1.0
    (tmp_path / "ss_n40C_1v60" / "run.log").write_text("fah_carry_ps = 1\n")
    with pytest.raises(ref.ReferenceError, match="missing"):
        ref.record(tmp_path, tmp_path / "again.csv", run="test")


def test_record_refuses_a_run_of_another_corner(tmp_path):
    runs_printing(tmp_path, {"fah_carry_ps": 1.0})
    (tmp_path / "tt_025C_1v80" / "run.sp").write_text(HEADS["ss_n40C_1v60"] + "\n")
    with pytest.raises(ref.ReferenceError, match="where a run at tt_025C_1v80 begins"):
        ref.record(tmp_path, tmp_path / "reference.csv", run="test")


def test_record_refuses_a_run_older_than_the_deck(tmp_path):
    runs_printing(tmp_path, {"fah_carry_ps": 1.0})
    deck = tmp_path / "reference.sp"
    deck.write_text("newer deck\n")
    for corner in CORNERS:
        os.utime(tmp_path / corner / "run.sp", (deck.stat().st_mtime - 60,) * 2)
    with pytest.raises(ref.ReferenceError, match="older than"):
        ref.check_run(tmp_path / "tt_025C_1v80", ref.corner("tt_025C_1v80"), deck)
    with pytest.raises(ref.ReferenceError, match="no deck"):
        ref.check_run(tmp_path / "absent", ref.corner("tt_025C_1v80"), deck)
