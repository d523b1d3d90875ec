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


# ------------------------------------------------------------------------------
# Gates on a rail and empty half-columns
# ------------------------------------------------------------------------------

def connected(drawing, net, first, second):
    """Whether two li1 shapes of a net are joined through its li1, mcons and met1."""
    import klayout.db as db
    pieces = [("locali", polygon) for polygon in drawing.net_region("locali", net).each()]
    pieces += [("metal1", polygon) for polygon in drawing.net_region("metal1", net).each()]
    cuts = [shape for shape, owner in drawing.wiring.get("viali", []) if owner == net]
    reached, frontier = set(), [index for index, (layer, polygon) in enumerate(pieces)
                                if layer == "locali" and polygon.bbox().overlaps(first)]
    while frontier:
        index = frontier.pop()
        if index in reached:
            continue
        reached.add(index)
        for cut in cuts:
            if pieces[index][1].bbox().overlaps(cut) and db.Region(pieces[index][1]).interacting(db.Region(cut)):
                frontier += [other for other, (_, polygon) in enumerate(pieces)
                             if other not in reached and db.Region(polygon).interacting(db.Region(cut))]
    return any(pieces[index][0] == "locali" and pieces[index][1].bbox().overlaps(second) for index in reached)


def test_tie_cell_has_one_device_a_column(t):
    columns, nodes, width = placed("TIE_X1", t)
    assert width == 3 * t.site_width
    assert [(column.gate, bool(column.ndevice), bool(column.pdevice)) for column in columns] == \
        [("VPWR", True, False), ("VGND", False, True)]
    assert sorted((node.side, node.net) for node in nodes if node.left is None and node.right is None) == \
        [("n", "_"), ("p", "_")]


def test_gates_on_rails_are_wired_to_their_rails(t):
    drawing = layout.draw("TIE_X1", t)
    assert "_" not in {net for pieces in drawing.wiring.values() for _, net in pieces}
    for net, edge in (("VPWR", t.height), ("VGND", 0)):
        column = next(column for column in layout.place(cells.load("TIE_X1"), cdl.read("TIE_X1"), t)[0]
                      if column.gate == net)
        pad = layout.box(column.x - 10, t.pad_li1[0], column.x + 10, t.pad_li1[1])
        rail = layout.box(0, edge - 10, drawing.width, edge + 10)
        assert connected(drawing, net, pad, rail), net
        other = layout.box(0, t.height - edge - 10, drawing.width, t.height - edge + 10)
        assert not connected(drawing, net, pad, other), net


def test_gate_on_a_rail_without_a_node_of_it_fails(t, tmp_path, monkeypatch):
    path = tmp_path / "TIEL.cdl"
    path.write_text(".SUBCKT TIEL LO VPWR VGND\n*.PININFO LO:O VPWR:B VGND:B\n"
                    "MN LO VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.75 l=0.15\n.ENDS TIEL\n")
    cell = cells.Cell("TIEL", "logic", function={"LO": "0"}, nrow="LO MN VGND".split(), prow="_ - _".split())
    monkeypatch.setattr(layout.cells, "load", lambda name: cell)
    read = cdl.read
    monkeypatch.setattr(layout.cdl, "read", lambda name, where=None: read(name, path))
    with pytest.raises(layout.LayoutError, match="a gate on VPWR needs a diffusion node of VPWR"):
        layout.draw("TIEL", t)
