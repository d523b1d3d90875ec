# ------------------------------------------------------------------------------
# test_flop.py    Flop bench, its figures and their cross-checks
# ------------------------------------------------------------------------------

import re

import pytest

from ignis import ROOT, datasheet, libread
from ignis import flop
from ignis import reference as ref
from ignis.cells import NAMES

RESULTS = ROOT / "tests" / "cases" / "flop_results.csv"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]
CORNER = CORNERS[0]

LIBERTY_TOLERANCE = 0.05
CAPACITANCE_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.25
SETUP_MARGIN_PS = 1.0


def library(corner):
    return libread.Library(ROOT / "lib" / f"ignis__{corner}.lib")


def committed():
    """{(corner, cell): figures} of the committed bench run."""
    return flop.results()[1]


def bench_figures(found, corner, key="dffr"):
    """A committed row as the bench printed it, names prefixed by the key."""
    return {f"{key}_{name}": value for name, value in found[(corner, flop.CELLS[key].cell)].items()}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generators():
    assert flop.DECK.read_text() == flop.deck(), "benches/flop.sp differs: python3 -m ignis.flop deck"


def test_the_kit_flop_and_the_drawn_one_are_benched():
    assert "hd_dfrbp1" in flop.benched()
    assert ("dffr" in flop.benched()) == ("DFFR_X1" in NAMES)


def test_the_schedule_probes_between_known_states():
    # each probe starts from the other value and a capture with a long setup follows it
    levels = flop.D_LEVELS
    for edge, cycle in flop.PROBED.items():
        wanted = 1 if edge == "rise" else 0
        assert levels[cycle - 1] == 1 - wanted and levels[cycle] == wanted == levels[cycle + 1]
        assert flop.Q_LEVELS[cycle] is None and flop.Q_LEVELS[cycle + 1] == wanted
    assert all(levels[cycle] == 0 for cycle in flop.STEADY)
    toggled = [levels[cycle] for cycle in flop.TOGGLED]
    assert all(one != other for one, other in zip(toggled, toggled[1:])) and toggled[-1] == levels[flop.STEADY[-1]]


def test_every_probed_data_edge_stays_inside_its_cycle():
    for setup in flop.SETUP_RANGE_NS:
        moves = flop.data_moves({edge: setup for edge in flop.PROBED})
        times = [time for time, _ in moves]
        assert times == sorted(times)
        for edge, cycle in flop.PROBED.items():
            at = flop.clock_rise(cycle) - setup
            assert flop.cycle_start(cycle) < at - flop.ramp_ns() and at + flop.ramp_ns() < flop.cycle_start(cycle + 1)


# ------------------------------------------------------------------------------
# Missing, garbled and worse figures
# ------------------------------------------------------------------------------

def good_text(keys=("dffr",)):
    return "".join(f"{name} = 1\n" for name in flop.figure_names(keys))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dffr_cq_rise_ps = 1\n", ""), "missing: dffr_cq_rise_ps"),
    (lambda text: text.replace("dffr_setup_fall_ps = 1\n", ""), "missing: dffr_setup_fall_ps"),
    (lambda text: text.replace("dffr_clk_cap_ff = 1", "dffr_clk_cap_ff = "), "garbled"),
    (lambda text: text.replace("dffr_energy_toggle_fj = 1", "dffr_energy_toggle_fj = 3x"), "garbled"),
    (lambda text: text.replace("dffr_energy_steady_fj = 1", "dffr_energy_steady_fj = nan"), "not a number"),
    (lambda text: text + "dffr_cq_fall_ps = 2\n", "printed twice"),
])
def test_a_missing_or_garbled_figure_fails(change, message):
    assert flop.figures(good_text(), ("dffr",))
    with pytest.raises(flop.FlopError, match=message):
        flop.figures(change(good_text()), ("dffr",))


@pytest.mark.parametrize("figure", ["cq", "setup"])
@pytest.mark.parametrize("rise, fall", [(300.0, 270.0), (270.0, 300.0)])
def test_the_worse_edge_is_taken_in_either_order(figure, rise, fall):
    text = good_text().replace(f"dffr_{figure}_rise_ps = 1", f"dffr_{figure}_rise_ps = {rise}") \
                      .replace(f"dffr_{figure}_fall_ps = 1", f"dffr_{figure}_fall_ps = {fall}")
    found = flop.figures(text, ("dffr",))
    assert found[f"dffr_{figure}_ps"] == 300.0


# ------------------------------------------------------------------------------
# Clock-to-Q against Liberty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_clock_to_q_matches_liberty_at_the_same_slew_and_load(corner):
    found = bench_figures(committed(), corner)
    assert flop.off_liberty(found, library(corner), LIBERTY_TOLERANCE) == []


def tabled(lib):
    """Bench clock-to-Q of DFFR_X1 equal to its Liberty at the bench's point (ps)."""
    load = flop.LOADS * lib.capacitance("INV_X1", "A")
    return {f"dffr_cq_{edge}_ps": flop.liberty_delay(lib, "DFFR_X1", edge, flop.SLEW_PS * 1e-12, load) * 1e12
            for edge in ("rise", "fall")}


@pytest.mark.parametrize("scale, faults", [(1.045, 0), (1.055, 2), (0.955, 0), (0.945, 2)])
def test_liberty_check_just_inside_and_past_its_limit(scale, faults):
    lib = library(CORNER)
    found = {name: value * scale for name, value in tabled(lib).items()}
    assert len(flop.off_liberty(found, lib, LIBERTY_TOLERANCE)) == faults


def test_liberty_check_catches_swapped_edges():
    lib = library(CORNER)
    found = tabled(lib)
    found["dffr_cq_rise_ps"], found["dffr_cq_fall_ps"] = found["dffr_cq_fall_ps"], found["dffr_cq_rise_ps"]
    assert [fault.split(":")[0] for fault in flop.off_liberty(found, lib, LIBERTY_TOLERANCE)] == ["rise", "fall"]


def test_liberty_delay_is_the_rising_clock_arc_alone():
    # Q also has a clear arc from RESET_B with a cell_fall table, which must not be taken
    lib = library(CORNER)
    reset = [group for group in lib.pin("DFFR_X1", "Q").all("timing") if group.get("related_pin") == "RESET_B"]
    assert reset and reset[0].all("cell_fall")
    clock = lib.table(next(group for group in lib.pin("DFFR_X1", "Q").all("timing")
                           if group.get("related_pin") == "CLK").all("cell_fall")[0])
    assert flop.liberty_delay(lib, "DFFR_X1", "fall", 0.2e-9, 0.012e-12) == pytest.approx(clock.values[3][3] * 1e-9)


# ------------------------------------------------------------------------------
# CLK capacitance, energy and setup against a second reckoning
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_clock_capacitance_matches_liberty(corner):
    bench = committed()[(corner, "DFFR_X1")]["clk_cap_ff"]
    tabled_ff = library(corner).capacitance("DFFR_X1", "CLK") * 1e15
    assert bench == pytest.approx(tabled_ff, rel=CAPACITANCE_TOLERANCE)


def test_energy_matches_c_v_squared_of_the_switched_nets(tmp_path):
    steady, toggle = flop.switched_energy(CORNER, tmp_path)
    figures = committed()[(CORNER, "DFFR_X1")]
    assert figures["energy_steady_fj"] == pytest.approx(steady * 1e15, rel=ENERGY_TOLERANCE)
    assert figures["energy_toggle_fj"] == pytest.approx(toggle * 1e15, rel=ENERGY_TOLERANCE)


def run_check(tmp_path, setups, keys=("dffr",)):
    """Raw figures of a check transient; an output that never crosses leaves a failed measure, which is allowed."""
    text = ref.assemble(flop.check_deck(keys, setups), flop.header(CORNER, keys))
    try:
        output = ref.run(text, tmp_path)
    except ref.ReferenceError:
        output = (tmp_path / "ngspice.log").read_text()
        others = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)
                  and "out of interval" not in line and "meas" not in line.lower()]
        assert not others, others
    return ref.parse(output, flop.check_names(keys))


def test_setup_is_the_edge_of_capture_in_a_second_simulation(tmp_path):
    # the bench's setup of each edge captures with a picosecond to spare and fails a picosecond short
    figures = committed()[(CORNER, "DFFR_X1")]
    vdd = flop.corner(CORNER).vdd
    for shift, expect in ((SETUP_MARGIN_PS, True), (-SETUP_MARGIN_PS, False)):
        setups = {edge: (figures[f"setup_{edge}_ps"] + shift) / 1000 for edge in flop.PROBED}
        values = run_check(tmp_path / f"shift{shift:+g}", setups)
        for edge in flop.PROBED:
            assert flop.captured(values, "dffr", edge, vdd) == expect, (edge, shift)


def test_capture_verdict_just_inside_and_past_the_push_out():
    vdd = 1.8
    values = {}
    for edge in flop.PROBED:
        for output in ("q", "qn"):
            high = (edge == "rise") == (output == "q")
            values.update({f"dffr_{edge}_{output}_settled": 300e-12, f"dffr_{edge}_{output}_probed": 329e-12,
                           f"dffr_{edge}_{output}_end": vdd if high else 0.0})
    assert all(flop.captured(values, "dffr", edge, vdd) for edge in flop.PROBED)
    values["dffr_rise_qn_probed"] = 331e-12
    assert not flop.captured(values, "dffr", "rise", vdd)
    assert flop.captured(values, "dffr", "fall", vdd)
    values["dffr_fall_q_end"] = 0.19 * vdd
    assert not flop.captured(values, "dffr", "fall", vdd)


def test_a_bracket_that_misses_fails_the_run(tmp_path):
    # every setup over 0.5 ns to 1 ns captures, so both searches miss
    text = ref.assemble(flop.deck(("dffr",), step_ps=5, steps=2, setup_range=(0.5, 1.0)),
                        flop.header(CORNER, ("dffr",)))
    with pytest.raises(ref.ReferenceError):
        ref.run(text, tmp_path)
    log = (tmp_path / "ngspice.log").read_text()
    assert "missed: dffr setup rise, 2 of 2 probes passed" in log
    assert "missed: dffr setup fall, 2 of 2 probes passed" in log


# ------------------------------------------------------------------------------
# Results file and datasheet table
# ------------------------------------------------------------------------------

def test_record_writes_what_the_runs_printed(tmp_path):
    keys = flop.benched()
    values = {name: float(index + 1) for index, name in enumerate(flop.figure_names(keys))}
    for corner in CORNERS:
        entry = flop.corner(corner)
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.sp").write_text(f"* run at {entry.process}, {entry.vdd:g} V, {entry.temp:g} C\n.end\n")
        (tmp_path / corner / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    path = flop.record(tmp_path, tmp_path / "flop.csv", run="commit 1234567, test")
    run, found = flop.results(path)
    assert run == "commit 1234567, test"
    assert set(corner for corner, _ in found) == set(CORNERS)
    row = found[("ff_n40C_1v95", "DFFR_X1")]
    assert row["setup_fall_ps"] == values["dffr_setup_fall_ps"]
    assert row["setup_ps"] == max(values["dffr_setup_rise_ps"], values["dffr_setup_fall_ps"])
    assert row["cq_ps"] == max(values["dffr_cq_rise_ps"], values["dffr_cq_fall_ps"])
    kit = found[("tt_025C_1v80", "sky130_fd_sc_hd__dfrbp_1")]
    assert kit["clk_cap_ff"] == values["hd_dfrbp1_clk_cap_ff"]
    width, height = datasheet.size("DFFR_X1", ROOT / "lef" / "DFFR_X1.lef")
    assert row["area_um2"] == pytest.approx(width * height)
    (tmp_path / "ff_n40C_1v95" / "run.log").write_text("dffr_cq_rise_ps = 1\n")
    with pytest.raises(ref.ReferenceError, match="missing"):
        flop.record(tmp_path, tmp_path / "again.csv", run="test")


def test_a_run_of_another_corner_is_refused(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.sp").write_text("* run at tt, 1.8 V, 25 C\n.end\n")
        (tmp_path / corner / "run.log").write_text(good_text(flop.benched()))
    with pytest.raises(ref.ReferenceError, match="where a run at ss_n40C_1v60 begins"):
        flop.record(tmp_path, tmp_path / "flop.csv", run="test")


def test_results_of_another_bench_fail():
    assert flop.results(RESULTS)
    with pytest.raises(ref.ReferenceError, match="no header corner,cell,cq_ps"):
        flop.results(ROOT / "tests" / "cases" / "drive_results.csv")


def test_datasheet_table_sets_dffr_beside_dfrbp_1():
    text = "\n".join(datasheet._flop_bench("DFFR_X1", CORNERS, RESULTS))
    row = next(line for line in text.splitlines() if line.startswith("setup (ps)"))
    assert re.split(r"\s{2,}", row.strip())[1:] == ["30.0", "60.0", "0.500", "45.0", "90.0", "0.500",
                                                    "20.0", "40.0", "0.500"]
    # DFFR_X1's setup of a rising D is negative, so those rows carry no ratio
    row = next(line for line in text.splitlines() if line.startswith("setup, D rise (ps)"))
    assert re.split(r"\s{2,}", row.strip())[1:] == ["-10.0", "60.0", "-15.0", "90.0", "-8.0", "40.0"]
    row = next(line for line in text.splitlines() if line.startswith("CLK capacitance (fF)"))
    assert re.split(r"\s{2,}", row.strip())[1:4] == ["2.50", "2.00", "1.250"]
    assert "commit 0000000, made-up figures for tests" in text


def test_a_results_file_without_a_corner_of_the_kit_cell_fails_the_datasheet(tmp_path):
    path = tmp_path / "flop.csv"
    path.write_text("".join(line for line in RESULTS.read_text().splitlines(keepends=True)
                            if not line.startswith("ff_n40C_1v95,sky130_fd_sc_hd__dfrbp_1")))
    with pytest.raises(datasheet.DatasheetError, match="no figures of sky130_fd_sc_hd__dfrbp_1 at ff_n40C_1v95"):
        datasheet._flop_bench("DFFR_X1", CORNERS, path)
    with pytest.raises(datasheet.DatasheetError, match="no flop bench figures"):
        datasheet._flop_bench("DFFR_X1", CORNERS, tmp_path / "absent.csv")


def flop_sheet(libraries):
    return datasheet.flop("DFFR_X1", libraries, ROOT / "lef" / "DFFR_X1.lef", bench=RESULTS,
                          sizing=datasheet.FLOP_SIZING)


def test_flop_datasheet_timing_is_the_verilog_models():
    text = flop_sheet({corner: library(corner) for corner in CORNERS})
    # the committed model's specify block gives CLK to Q as (0.229581, 0.21222) and its setup as 0.033691
    model = (ROOT / "verilog" / "DFFR_X1.v").read_text()
    assert "(posedge CLK => (Q : D))            = (0.229581, 0.21222);" in model
    assert "$setuphold(posedge CLK, D, 0.033691, " in model
    assert re.split(r"\s{2,}", next(line for line in text.splitlines() if line.startswith("CLK to Q       rise")))[2] == "229.6"
    assert re.split(r"\s{2,}", next(line for line in text.splitlines() if line.startswith("CLK to Q       fall")))[2] == "212.2"
    assert re.split(r"\s{2,}", next(line for line in text.splitlines() if line.startswith("setup     D fall")))[3] == "33.7"
    assert "sky130_fd_sc_hd__dfrbp_1 measures 28.78 um2 in the kit's LEF" in text
    assert ["1", "rise", "1", "1", "0"] in [line.split() for line in text.splitlines()]


def test_a_flop_whose_clear_is_another_pin_fails_the_datasheet(tmp_path):
    path = tmp_path / "ignis__tt_025C_1v80.lib"
    text = (ROOT / "lib" / "ignis__tt_025C_1v80.lib").read_text()
    assert text.count('clear      : "!RESET_B";') == 1
    path.write_text(text.replace('clear      : "!RESET_B";', 'clear      : "RESET_B";'))
    with pytest.raises(datasheet.DatasheetError, match="clear is 'RESET_B', not '!RESET_B'"):
        flop_sheet({CORNER: libread.Library(path)})
