# ------------------------------------------------------------------------------
# test_block.py    Every row cell in the routed rowtest block
# ------------------------------------------------------------------------------

import pytest

from ignis import ROOT, cells, netlist

CASE = ROOT / "tests" / "cases" / "block" / "every_cell.v"
ROUTED = ROOT / "build" / "block" / "rowtest" / "results" / "ignis" / "rowtest" / "base" / "6_final.v"


def test_routed_block_holds_every_cell():
    found = netlist.count(ROUTED)
    netlist.check(found, cells.NAMES, str(ROUTED))


def test_case_with_every_cell_passes():
    found = netlist.count(CASE)
    netlist.check(found, cells.NAMES, "every_cell.v")
    assert found["TIE_X1"] == 2 and found["FAM_X1"] == 1 and found["BUF_X4"] == 1


def test_escaped_instance_name_is_counted():
    assert netlist.count(CASE)["FAM_X1"] == 1


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "no_buffer.v"
    path.write_text(CASE.read_text().replace("BUF_X4 input1", "INV_X4 input1"))
    with pytest.raises(netlist.NetlistError, match="no instance of BUF_X4"):
        netlist.check(netlist.count(path), cells.NAMES, str(path))


def test_two_missing_cells_are_both_named(tmp_path):
    path = tmp_path / "no_ties.v"
    path.write_text(CASE.read_text().replace("TIE_X1 tie1 (.HI(one));", "").replace("TIE_X1 tie2 (.LO(zero));", "")
                    .replace("FILL2 FILLER_0_2 ();", ""))
    with pytest.raises(netlist.NetlistError, match="no instance of FILL2, TIE_X1"):
        netlist.check(netlist.count(path), cells.NAMES, str(path))


def test_cell_outside_library_fails(tmp_path):
    path = tmp_path / "kit_cell.v"
    path.write_text(CASE.read_text().replace("endmodule", "  nokit__conb_1 tie3 (.HI(one));\nendmodule"))
    with pytest.raises(netlist.NetlistError, match="outside the library: nokit__conb_1"):
        netlist.check(netlist.count(path), cells.NAMES, str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.count(tmp_path / "6_final.v")


def test_unclosed_module_fails(tmp_path):
    path = tmp_path / "cut.v"
    path.write_text(CASE.read_text().replace("endmodule", ""))
    with pytest.raises(netlist.NetlistError, match="not one closed module"):
        netlist.count(path)


def test_command_fails_on_missing_cell(tmp_path, capsys):
    path = tmp_path / "no_tap.v"
    path.write_text(CASE.read_text().replace("TAP TAP_0 ();", ""))
    assert netlist.main([str(path)]) == 1
    assert "no instance of TAP" in capsys.readouterr().err
