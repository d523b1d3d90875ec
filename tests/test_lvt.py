# ------------------------------------------------------------------------------
# test_lvt.py    Low-threshold NMOS rule
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ignis import ROOT, cdl, cells, checks, lvt

CASES = Path(__file__).parent / "cases"
PLANTED = CASES / "FAH_X1_lvt_sum.cdl"


def copied(tmp_path, name, changes, file="copy.cdl"):
    """A copy of the committed schematic with device lines replaced: {device: (model, w)}."""
    lines = (ROOT / "cdl" / f"{name}.cdl").read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] in changes:
            model, width = changes[words[0]]
            lines[number] = " ".join(words[:5] + [model, f"w={width}", "l=0.15"])
    path = tmp_path / file
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name", cells.NAMES)
def test_committed_cells_pass(name):
    assert lvt.faults(name) == []


def test_adders_list_their_carry_stage():
    for name in ("FAM_X1", "FAH_X1", "FAHN_X1"):
        assert cells.load(name).lvt == ("MN1", "MN2", "MN3", "MN4", "MN5"), name


def test_sum_path_device_fails():
    faults = lvt.faults("FAH_X1", PLANTED)
    assert faults == [f"MN6 uses {lvt.MODEL} off the carry path (allowed: MN1, MN2, MN3, MN4, MN5)"]


def test_whole_carry_stage_at_its_drawn_width_passes(tmp_path):
    path = copied(tmp_path, "FAH_X1", {f"MN{n}": (lvt.MODEL, 0.73) for n in range(1, 6)})
    assert lvt.faults("FAH_X1", path) == []


@pytest.mark.parametrize("width, fails", [(0.42, False), (0.415, True)])
def test_least_width(tmp_path, width, fails):
    path = copied(tmp_path, "FAHN_X1", {"MN3": (lvt.MODEL, width)})
    faults = lvt.faults("FAHN_X1", path)
    assert faults == ([f"MN3 uses {lvt.MODEL} at W = 0.415 um, under 0.42 um"] if fails else [])


@pytest.mark.parametrize("narrow, wide", [("MN1", "MN2"), ("MN2", "MN1")])
def test_narrow_device_is_found_beside_a_wide_one(tmp_path, narrow, wide):
    path = copied(tmp_path, "FAM_X1", {narrow: (lvt.MODEL, 0.415), wide: (lvt.MODEL, 0.42)})
    assert lvt.faults("FAM_X1", path) == [f"{narrow} uses {lvt.MODEL} at W = 0.415 um, under 0.42 um"]


def test_cell_with_no_carry_path_fails(tmp_path):
    path = copied(tmp_path, "INV_X1", {"MN": (lvt.MODEL, 0.65)})
    assert lvt.faults("INV_X1", path) == [f"MN uses {lvt.MODEL} off the carry path (allowed: none)"]


def test_list_naming_an_absent_or_p_device_fails():
    faults = lvt.faults("FAH_X1", carry=("MN1", "MN13", "MP1"))
    assert faults == ["MN13 is listed on the carry path, but the schematic has no MN13",
                      "MP1 is listed on the carry path, but it is not an NMOS"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.SchematicError, match="no schematic at"):
        lvt.faults("FAH_X1", tmp_path / "absent.cdl")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("w=0.81", "w=0.8l", 1), "needs numeric w and l"),
    (lambda text: text.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet_lvt"), "not a device of this library"),
    (lambda text: text.replace(".ENDS FAH_X1", ""), "no complete .SUBCKT"),
    (lambda text: text.replace("MN7 XNOR1 B A VGND", "MN7 XNOR1"), "is short"),
])
def test_garbled_schematic_fails(tmp_path, garble, message):
    path = tmp_path / "garbled.cdl"
    path.write_text(garble(PLANTED.read_text()))
    with pytest.raises(cdl.SchematicError, match=message):
        lvt.faults("FAH_X1", path)


# ------------------------------------------------------------------------------
# The checks command
# ------------------------------------------------------------------------------

def test_checks_command_runs_the_rule(monkeypatch, capsys):
    monkeypatch.setattr(cdl, "path_of", lambda cell: PLANTED if cell == "FAH_X1" else ROOT / "cdl" / f"{cell}.cdl")
    assert checks.main(["INV_X1", "FAH_X1"]) == 1
    out = capsys.readouterr().out
    assert "pass  INV_X1" in out
    assert f"FAIL  FAH_X1\n      MN6 uses {lvt.MODEL} off the carry path" in out


def test_checks_command_fails_without_a_schematic(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cdl, "path_of", lambda cell: tmp_path / f"{cell}.cdl")
    assert checks.main(["FAM_X1"]) == 1
    assert "no schematic at" in capsys.readouterr().err
