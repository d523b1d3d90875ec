# ------------------------------------------------------------------------------
# test_drive.py    Drive bench, its figures and the check against Liberty
# ------------------------------------------------------------------------------

import re

import pytest

from ignis import ROOT, datasheet, libread
from ignis import drive
from ignis import reference as ref
from ignis.cells import NAMES, load
from ignis.characterise import evaluate

STANDIN = ROOT / "tests" / "cases" / "drive_standin.spice"
RESULTS = ROOT / "tests" / "cases" / "drive_results.csv"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]
CORNER = CORNERS[0]

LIBERTY_TOLERANCE = 0.10


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generators():
    assert drive.DECK.read_text() == drive.deck(), "benches/drive.sp differs: python3 -m ignis.drive deck"


def test_every_kit_cell_and_every_drawn_cell_of_the_library_is_benched():
    keys = drive.benched()
    assert {"hd_inv1", "hd_inv4", "hd_buf4"} <= set(keys)
    for key in drive.DRAWN:
        assert (key in keys) == (drive.CELLS[key].cell in NAMES)


@pytest.mark.parametrize("key", [key for key in drive.DRAWN if drive.CELLS[key].cell in NAMES])
def test_output_and_sense_follow_the_cell_description(key):
    driven = drive.CELLS[key]
    function = load(driven.cell).function
    assert list(function) == [driven.output]
    assert evaluate(function[driven.output], {"A": 1}) == (0 if driven.inverting else 1)


# ------------------------------------------------------------------------------
# Figures on stand-in cells
# ------------------------------------------------------------------------------

def standin(tmp_path, keys, **planted):
    lines = ref.header(CORNER, standin=STANDIN)
    if planted:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in planted.items()))
    return drive.figures(ref.run(ref.assemble(drive.deck(keys), lines), tmp_path), keys)


@pytest.mark.parametrize("key", ["hd_inv4", "hd_buf4"])
@pytest.mark.parametrize("rise, fall", [(80, 40), (40, 80)])
def test_delay_is_the_worse_edge_in_either_order(tmp_path, key, rise, fall):
    found = standin(tmp_path, (key,), rise=f"{rise}p", fall=f"{fall}p")
    assert found[f"{key}_rise_ps"] == pytest.approx(rise, abs=1)
    assert found[f"{key}_fall_ps"] == pytest.approx(fall, abs=1)
    assert found[f"{key}_delay_ps"] == found[f"{key}_{'rise' if rise > fall else 'fall'}_ps"]


def test_input_capacitance_is_the_charge_over_the_swing(tmp_path):
    found = standin(tmp_path, ("hd_inv4",), cin="5f")
    assert found["hd_inv4_cin_ff"] == pytest.approx(5, rel=0.01)


def test_energy_is_drawn_from_the_cells_own_supply_alone(tmp_path):
    # the four loads leak as much again from the common supply, which must not count
    found = standin(tmp_path, ("hd_buf4",), leak="1u")
    vdd = ref.corner(CORNER).vdd
    expect = 1e-6 * vdd * 2 * drive.HALF_NS * 1e-9 / 2 * 1e15
    assert found["hd_buf4_energy_fj"] == pytest.approx(expect, rel=0.01)


def test_a_stuck_output_fails_the_bench(tmp_path):
    with pytest.raises(ref.ReferenceError, match="out of interval|found no edge|short of their rail"):
        standin(tmp_path, ("hd_buf4",), stuck=1)


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

def good_text(keys=("inv1",)):
    return "".join(f"{name} = 1\n" for name in drive.figure_names(keys))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("inv1_delay_ps = 1\n", ""), "missing: inv1_delay_ps"),
    (lambda text: text.replace("inv1_cin_ff = 1", "inv1_cin_ff = "), "garbled"),
    (lambda text: text.replace("inv1_energy_fj = 1", "inv1_energy_fj = 2y"), "garbled"),
    (lambda text: text.replace("inv1_rise_ps = 1", "inv1_rise_ps = nan"), "not a number"),
    (lambda text: text + "inv1_fall_ps = 2\n", "printed twice"),
])
def test_a_missing_or_garbled_figure_fails(change, message):
    assert drive.figures(good_text(), ("inv1",))
    with pytest.raises(drive.DriveError, match=message):
        drive.figures(change(good_text()), ("inv1",))


# ------------------------------------------------------------------------------
# Liberty interpolation and INV_X1 against its own Liberty
# ------------------------------------------------------------------------------

def test_table_interpolates_between_its_points():
    table = libread.Table([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 6.0]])
    assert table.at(1.0, 20.0) == pytest.approx(2.0)
    assert table.at(2.0, 15.0) == pytest.approx((1.0 + 2.0 + 3.0 + 6.0) / 4)
    assert table.at(3.0, 12.5) == pytest.approx(3.75)
    with pytest.raises(libread.LibertyError, match="outside"):
        table.at(0.9, 15.0)
    with pytest.raises(libread.LibertyError, match="outside"):
        table.at(2.0, 20.5)


@pytest.mark.parametrize("corner", CORNERS)
def test_inv_x1_delay_matches_liberty_at_the_same_slew_and_load(tmp_path, corner):
    keys = ("inv1",)
    found = drive.figures(ref.run(ref.assemble(drive.deck(keys), ref.header(corner, cells=["INV_X1"])), tmp_path),
                          keys)
    library = libread.Library(ROOT / "lib" / f"ignis__{corner}.lib")
    assert drive.off_liberty(found, library, LIBERTY_TOLERANCE) == []


def tabled(library, slews=(30.0, 20.0)):
    """Bench figures of INV_X1 equal to its Liberty at the given input slews (ps)."""
    rise_slew, fall_slew = slews
    load = drive.LOADS * library.capacitance("INV_X1", "A")
    rise = drive.liberty_delay(library, "INV_X1", "rise", fall_slew * 1e-12, load) * 1e12
    fall = drive.liberty_delay(library, "INV_X1", "fall", rise_slew * 1e-12, load) * 1e12
    return {"inv1_slew_rise_ps": rise_slew, "inv1_slew_fall_ps": fall_slew,
            "inv1_rise_ps": rise, "inv1_fall_ps": fall, "inv1_delay_ps": max(rise, fall)}


@pytest.mark.parametrize("scale, faults", [(1.09, 0), (1.11, 3), (0.91, 0), (0.89, 3)])
def test_liberty_check_just_inside_and_past_its_limit(scale, faults):
    library = libread.Library(ROOT / "lib" / "ignis__tt_025C_1v80.lib")
    found = {name: value * scale if name.endswith(("rise_ps", "fall_ps", "delay_ps")) and "slew" not in name
             else value for name, value in tabled(library).items()}
    assert len(drive.off_liberty(found, library, LIBERTY_TOLERANCE)) == faults


def test_liberty_check_catches_swapped_edges():
    library = libread.Library(ROOT / "lib" / "ignis__tt_025C_1v80.lib")
    found = tabled(library)
    found["inv1_rise_ps"], found["inv1_fall_ps"] = found["inv1_fall_ps"], found["inv1_rise_ps"]
    faults = drive.off_liberty(found, library, LIBERTY_TOLERANCE)
    assert [fault.split(":")[0] for fault in faults] == ["rise", "fall"]


# ------------------------------------------------------------------------------
# Results file and datasheet table
# ------------------------------------------------------------------------------

def test_datasheet_table_sets_the_cell_beside_the_kit_cell():
    text = "\n".join(datasheet._drive("INV_X1", CORNERS, RESULTS))
    row = next(line for line in text.splitlines() if line.startswith("delay (ps)"))
    assert re.split(r"\s{2,}", row.strip())[1:] == ["80.0", "100.0", "0.800", "120.0", "200.0", "0.600"]
    assert "commit 0000000, made-up figures for tests" in text
    assert "4 inv_1" in text


def test_results_of_another_bench_fail():
    # the reader is the reference bench's, whose tests cover garbled rows
    assert drive.results(RESULTS)
    with pytest.raises(ref.ReferenceError, match="no header corner,cell,delay_ps"):
        drive.results(ROOT / "tests" / "cases" / "reference_results.csv")


def test_a_results_file_without_the_kit_cell_fails_the_datasheet(tmp_path):
    path = tmp_path / "drive.csv"
    path.write_text("".join(line for line in RESULTS.read_text().splitlines(keepends=True)
                            if not line.startswith("ss_n40C_1v60,sky130_fd_sc_hd__inv_1")))
    with pytest.raises(datasheet.DatasheetError, match="no figures of sky130_fd_sc_hd__inv_1 at ss_n40C_1v60"):
        datasheet._drive("INV_X1", CORNERS, path)
    with pytest.raises(datasheet.DatasheetError, match="no drive bench figures"):
        datasheet._drive("INV_X1", CORNERS, tmp_path / "absent.csv")


def test_record_writes_what_the_runs_printed(tmp_path):
    keys = drive.benched()
    values = {name: float(index + 1) for index, name in enumerate(drive.figure_names(keys))}
    heads = {"tt_025C_1v80": "* run at tt, 1.8 V, 25 C", "ss_n40C_1v60": "* run at ss, 1.6 V, -40 C"}
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.sp").write_text(heads[corner] + "\n.end\n")
        (tmp_path / corner / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    path = drive.record(tmp_path, tmp_path / "drive.csv", run="commit 1234567, test")
    run, found = drive.results(path)
    assert run == "commit 1234567, test"
    assert found[("ss_n40C_1v60", "INV_X1")]["cin_ff"] == values["inv1_cin_ff"]
    assert found[("tt_025C_1v80", "sky130_fd_sc_hd__buf_4")]["energy_fj"] == values["hd_buf4_energy_fj"]
    width, height = datasheet.size("INV_X1", ROOT / "lef" / "INV_X1.lef")
    assert found[("tt_025C_1v80", "INV_X1")]["area_um2"] == pytest.approx(width * height)
    assert found[("tt_025C_1v80", "sky130_fd_sc_hd__inv_1")]["area_um2"] == pytest.approx(1.38 * 2.72)
    (tmp_path / "ss_n40C_1v60" / "run.log").write_text("inv1_delay_ps = 1\n")
    with pytest.raises(ref.ReferenceError, match="missing"):
        drive.record(tmp_path, tmp_path / "again.csv", run="test")
