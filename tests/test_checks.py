# ------------------------------------------------------------------------------
# test_checks.py    Row-template checks of committed cells
# ------------------------------------------------------------------------------

import re

import pytest

from ignis import ROOT, cells, checks, template


@pytest.fixture(scope="module")
def t():
    return template.load()


def edited(tmp_path, name, pattern, change):
    """A copy of the committed layout with the first match of pattern passed through change."""
    text = (ROOT / "mag" / f"{name}.mag").read_text()
    found = re.search(pattern, text, re.M)
    assert found, pattern
    path = tmp_path / f"{name}.mag"
    path.write_text(text[:found.start()] + change(found) + text[found.end():])
    return path


def numbers(found):
    return [int(value) for value in found.groups()]


@pytest.mark.parametrize("name", cells.NAMES)
def test_committed_cells_keep_the_template(t, name):
    assert checks.check_cell(name, t) == []


def test_width_off_the_site_grid_fails(t, tmp_path):
    path = edited(tmp_path, "INV_X1", r"^string FIXED_BBOX 0 0 (\d+) (\d+)$",
                  lambda found: f"string FIXED_BBOX 0 0 {numbers(found)[0] + 1} {numbers(found)[1]}")
    assert any("whole number of" in fault for fault in checks.check_cell("INV_X1", t, path))


def test_rail_one_step_narrow_fails(t, tmp_path):
    path = edited(tmp_path, "INV_X1", r"^rect 0 -48 (\d+) -17$", lambda found: f"rect 0 -47 {numbers(found)[0]} -17")
    assert any("VGND rail" in fault for fault in checks.check_cell("INV_X1", t, path))


def test_well_edge_moved_fails(t, tmp_path):
    path = edited(tmp_path, "INV_X1", r"^<< nwell >>\nrect (-?\d+) (\d+) (\d+) (\d+)$",
                  lambda found: "<< nwell >>\nrect {} {} {} {}".format(*(numbers(found)[:1] + [numbers(found)[1] + 1] + numbers(found)[2:])))
    assert any("nwell" in fault for fault in checks.check_cell("INV_X1", t, path))


def hint_edges(name):
    """(key, index of a value, value in nm) of every implant edge in a committed layout's mask hints."""
    text = (ROOT / "mag" / f"{name}.mag").read_text()
    edges = []
    for key in ("NSDM", "PSDM"):
        values = re.search(rf"^string MASKHINTS_{key} (.*)$", text, re.M).group(1).split()
        edges += [(key, index, int(value) * 5) for index, value in enumerate(values) if index % 4 in (1, 3)]
    return edges


def moved_hint(tmp_path, name, key, index, step):
    text = (ROOT / "mag" / f"{name}.mag").read_text()
    line = re.search(rf"^string MASKHINTS_{key} (.*)$", text, re.M)
    values = line.group(1).split()
    values[index] = str(int(values[index]) + step)
    path = tmp_path / f"{name}_{key}_{index}_{step}.mag"
    path.write_text(text.replace(line.group(0), f"string MASKHINTS_{key} {' '.join(values)}"))
    return path


# One magic unit is 5 nm, so each case moves one edge 5 nm up or down.
@pytest.mark.parametrize("name", ["INV_X1", "TAP"])
@pytest.mark.parametrize("step", [1, -1])
def test_implant_edge_moved_5_nm_fails(t, tmp_path, name, step):
    for key, index, value in hint_edges(name):
        faults = checks.check_cell(name, t, moved_hint(tmp_path, name, key, index, step))
        assert any(f"{key} is not exactly" in fault for fault in faults), (name, key, value, step)


def test_nsdm_over_psdm_fails(t, tmp_path):
    # The review's draw: NSDM's top edge at 1.55 um over PSDM's band.
    faults = checks.check_cell("INV_X1", t, moved_hint(tmp_path, "INV_X1", "NSDM", 3, 3))
    assert any("NSDM is not exactly y = 0 to 1.535 um" in fault for fault in faults)


def test_tap_islands_are_the_templates(t):
    assert (t.tap_pisland, t.tap_nisland) == ((380, 1050), (2280, 2950))
    assert checks.implant_spans(t, tap=True)["PSDM"] == [(380, 1050), (1535, 2280), (2950, 3330)]


def test_missing_implant_hint_fails(t, tmp_path):
    text = (ROOT / "mag" / "FAM_X1.mag").read_text()
    path = tmp_path / "FAM_X1.mag"
    path.write_text(re.sub(r"^string MASKHINTS_PSDM .*\n", "", text, flags=re.M))
    assert any("PSDM is not exactly" in fault for fault in checks.check_cell("FAM_X1", t, path))


def test_pin_off_every_access_point_fails(t, tmp_path):
    text = (ROOT / "mag" / "INV_X1.mag").read_text()
    label = next(line for line in text.splitlines() if line.startswith("flabel locali") and line.endswith(" A"))
    moved = text.replace(label, "flabel metal1" + label[len("flabel locali"):])
    path = tmp_path / "INV_X1.mag"
    path.write_text(moved)
    assert any("not on li1" in fault for fault in checks.check_cell("INV_X1", t, path))


def test_garbled_layout_fails(t, tmp_path):
    path = edited(tmp_path, "INV_X1", r"^<< ndiff >>\nrect", lambda found: "<< ndiff >>\nrect 1 2")
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.check_cell("INV_X1", t, path)


def test_missing_layout_fails(t, tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        checks.check_cell("INV_X1", t, tmp_path / "INV_X1.mag")


def test_pin_without_room_for_a_landing_fails(t):
    # An earlier INV_X1 crossed the channel on met1 0.055 um from the mcon landing on its input pad.
    faults = checks.check_cell("INV_X1", t, ROOT / "tests" / "cases" / "INV_X1_crowded_pin.mag")
    assert any("no room for an mcon landing" in fault for fault in faults)


def test_landing_just_clear_passes_and_just_short_fails(t, tmp_path):
    # A stray met1 square 0.14 um right of the upright landing on INV_X1's A, then 0.135 um.
    text = (ROOT / "mag" / "INV_X1.mag").read_text()
    x1, y1, x2, y2 = map(int, re.search(r"^flabel locali s (\d+) (\d+) (\d+) (\d+) .* A$", text, re.M).groups())
    x, y = (x1 + x2) * 5 // 2, (y1 + y2) * 5 // 2
    for gap, fails in ((140, False), (135, True)):
        left = x + 115 + gap
        square = f"rect {left // 5} {y // 5 - 10} {left // 5 + 40} {y // 5 + 10}"
        path = tmp_path / f"INV_X1_{gap}.mag"
        path.write_text(text.replace("<< metal1 >>\n", f"<< metal1 >>\n{square}\n", 1))
        faults = checks.check_cell("INV_X1", t, path)
        assert any("landing" in fault for fault in faults) == fails, (gap, faults)


@pytest.mark.parametrize("name", ["FAM_X1", "FAH_X1", "FAHN_X1"])
def test_adder_area_is_within_its_limit(name):
    assert checks.area_limits()[name] == 28.77
    assert checks.area_faults([name]) == []


def test_area_just_past_the_limit_fails(tmp_path):
    # 18 sites, the kit's fa_1 on the same row, is 28.7712 um2 and so just past 28.77.
    text = (ROOT / "lef" / "FAM_X1.lef").read_text()
    (tmp_path / "FAM_X1.lef").write_text(re.sub(r"SIZE [\d.]+ BY", "SIZE 8.64 BY", text))
    assert any("over its limit" in fault for fault in checks.area_faults(["FAM_X1"], tmp_path))


def test_abstract_without_size_fails(tmp_path):
    text = (ROOT / "lef" / "FAM_X1.lef").read_text()
    (tmp_path / "FAM_X1.lef").write_text(re.sub(r"^\s*SIZE .*$", "", text, flags=re.M))
    with pytest.raises(checks.CheckError, match="no SIZE"):
        checks.area_faults(["FAM_X1"], tmp_path)


# ------------------------------------------------------------------------------
# Pin escapes
# ------------------------------------------------------------------------------

ESCAPE_LEF = (ROOT / "tests" / "cases" / "WALLED.lef").read_text()


def escape_lef(tmp_path, gap):
    bottom = 1.295 + 0.13 + gap
    path = tmp_path / f"walled_{round(gap * 1000)}.lef"
    path.write_text(ESCAPE_LEF.format(bottom=f"{bottom:.3f}", top=f"{bottom + 0.14:.3f}"))
    return path


@pytest.mark.parametrize("name", [name for name in cells.NAMES if cells.load(name).kind == "logic"])
def test_committed_pins_escape(t, name):
    assert checks.escape_faults(ROOT / "lef" / f"{name}.lef", t) == []


def test_pin_walled_in_by_met2_obstruction_fails(t):
    faults = checks.escape_faults(ROOT / "tests" / "cases" / "FAM_X1_met2_obstruction.lef", t)
    assert len(faults) == 1 and "pin CI has no escape" in faults[0]


def test_via1_spot_just_clear_passes_and_just_short_fails(t, tmp_path):
    assert checks.escape_faults(escape_lef(tmp_path, 0.14), t) == []
    assert any("pin A has no escape" in fault for fault in checks.escape_faults(escape_lef(tmp_path, 0.135), t))


def test_garbled_abstract_fails(t, tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text(ESCAPE_LEF.format(bottom="1.6", top="1.74").replace("RECT 0.58 1.225 0.86 1.365", "RECT 0.58 1.225"))
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.escape_faults(path, t)


def test_missing_abstract_fails(t, tmp_path):
    with pytest.raises(checks.CheckError, match="no abstract"):
        checks.escape_faults(tmp_path / "FAM_X1.lef", t)


# ------------------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------------------

def with_via1(tmp_path, gap):
    """FAM_X1 with one more via1 tile gap nm right of its first, in Magic units of 5 nm."""
    text = (ROOT / "mag" / "FAM_X1.mag").read_text()
    found = re.search(r"^<< via1 >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    x1, y1, x2, y2 = numbers(found)
    left = x2 + gap // 5
    path = tmp_path / f"FAM_X1_{gap}.mag"
    path.write_text(text.replace(found.group(0), f"{found.group(0)}\nrect {left} {y1} {left + x2 - x1} {y2}"))
    return path


def test_via1_tiles_at_their_spacing_pass_and_5_nm_closer_fail(t, tmp_path):
    assert not any("via1 cuts" in fault for fault in checks.check_cell("FAM_X1", t, with_via1(tmp_path, 60)))
    assert any("via1 cuts" in fault for fault in checks.check_cell("FAM_X1", t, with_via1(tmp_path, 55)))


def test_overlapping_via1_tiles_fail(t, tmp_path):
    # Two tiles 0.24 um apart overlap by 0.02 um, and Magic writes one long cut for them.
    assert any("via1 cuts" in fault for fault in checks.check_cell("FAM_X1", t, with_via1(tmp_path, -20)))
