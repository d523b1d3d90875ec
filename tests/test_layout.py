# ------------------------------------------------------------------------------
# test_layout.py    Placement rules of the cell generator
# ------------------------------------------------------------------------------

import dataclasses
import tomllib

import pytest

from ignis import ROOT, cdl, cells, layout, template


@pytest.fixture(scope="module")
def t():
    return template.load()


def placed(name, t, **change):
    cell = dataclasses.replace(cells.load(name), **change)
    return layout.place(cell, cdl.read(name), t)


def test_inverter_is_three_sites(t):
    columns, nodes, width = placed("INV_X1", t)
    assert width == 3 * t.site_width
    assert [column.gate for column in columns] == ["A"]


def test_adder_fits_its_area_limit(t):
    _, _, width = placed("FAM_X1", t)
    assert width * t.height <= 28.77e6


def test_unknown_device_fails(t):
    with pytest.raises(layout.LayoutError, match="lacks"):
        placed("INV_X1", t, nrow="_ Y MX VGND".split())


def test_device_in_the_wrong_row_fails(t):
    with pytest.raises(layout.LayoutError, match="row"):
        placed("INV_X1", t, nrow="_ Y MP VGND".split(), prow="_ Y MN VPWR".split())


def test_wrong_diffusion_net_fails(t):
    with pytest.raises(layout.LayoutError, match="does not reach|sits between"):
        placed("INV_X1", t, nrow="_ Y MN VPWR".split())


def test_device_left_out_fails(t):
    cell = cells.load("FAM_X1")
    short = dataclasses.replace(cell, nrow=cell.nrow[:cell.nrow.index("|")], prow=cell.prow[:cell.prow.index("|")])
    with pytest.raises(layout.LayoutError, match="leaves out"):
        layout.place(short, cdl.read("FAM_X1"), t)


def test_too_wide_device_fails(t, tmp_path):
    path = tmp_path / "INV_X1.cdl"
    path.write_text((ROOT / "cdl" / "INV_X1.cdl").read_text().replace("w=0.65", "w=0.85"))
    schematic = cdl.read("INV_X1", path)
    columns, nodes, _ = layout.place(cells.load("INV_X1"), schematic, t)
    drawing = layout.Drawing("INV_X1", 3 * t.site_width, t.height)
    with pytest.raises(layout.LayoutError, match="band"):
        layout.draw_devices(drawing, columns, nodes, schematic, cells.load("INV_X1"), t)


def test_drawing_is_repeatable(t):
    first = layout.draw("INV_X1", t)
    second = layout.draw("INV_X1", t)
    assert {k: sorted(map(str, v)) for k, v in first.shapes.items()} == {k: sorted(map(str, v)) for k, v in second.shapes.items()}


# ------------------------------------------------------------------------------
# Nets across a cut
# ------------------------------------------------------------------------------

def two_chain_order():
    rows = tomllib.loads((ROOT / "tests" / "cases" / "FAM_X1_two_chains.toml").read_text())
    return {"nrow": rows["nrow"].split(), "prow": rows["prow"].split()}


def test_free_tracks_leave_out_the_rails_and_the_pad_row(t):
    assert layout.free_tracks(t) == 6


def test_adder_order_crosses_five_nets_at_most(t):
    columns, nodes, _ = placed("FAM_X1", t)
    count, _, nets = layout.crossings(columns, nodes, cdl.read("FAM_X1"))
    assert count == 5, nets


def test_crossing_count_at_the_limit_passes_and_one_over_fails(t):
    columns, nodes, _ = placed("FAM_X1", t)
    layout.check_crossings("FAM_X1", columns, nodes, cdl.read("FAM_X1"), 5)
    with pytest.raises(layout.LayoutError, match="5 nets .* over the 4 free met1 tracks"):
        layout.check_crossings("FAM_X1", columns, nodes, cdl.read("FAM_X1"), 4)


def test_earlier_two_chain_order_is_refused(t, monkeypatch):
    earlier = dataclasses.replace(cells.load("FAM_X1"), **two_chain_order())
    monkeypatch.setattr(layout.cells, "load", lambda name: earlier)
    with pytest.raises(layout.LayoutError, match=r"7 nets \(A, B, CI, CON, SN, ZN, ZP\) cross"):
        layout.draw("FAM_X1", t)


def test_crossings_count_a_net_once_whatever_its_terminal_order(t):
    columns, nodes, _ = placed("FAM_X1", t)
    schematic = cdl.read("FAM_X1")
    assert layout.crossings(columns, nodes, schematic) == layout.crossings(columns[::-1], nodes[::-1], schematic)
