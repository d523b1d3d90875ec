# ------------------------------------------------------------------------------
# test_block.py    Every row cell in the routed rowtest block
# ------------------------------------------------------------------------------

import pytest

from ignis import ROOT, cells, netlist

CASE = ROOT / "tests" / "cases" / "block" / "every_cell.v"
PLACED = ROOT / "tests" / "cases" / "block" / "every_cell.def"
ROUTED = ROOT / "build" / "block" / "rowtest" / "results" / "ignis" / "rowtest" / "base"


def test_routed_block_holds_every_cell():
    found = netlist.check_block(ROUTED / "6_final.v", ROUTED / "6_final.def")
    assert all(found[name] for name in cells.NAMES)


def test_case_with_every_cell_passes():
    found = netlist.check_block(CASE, PLACED)
    assert found["TIE_X1"] == 2 and found["FAM_X1"] == 1 and found["BUF_X4"] == 1 and found["TAP"] == 1
    assert found["DFFR_X1"] == 1


def test_def_without_tap_fails(tmp_path):
    path = tmp_path / "no_tap.def"
    path.write_text(PLACED.read_text().replace("COMPONENTS 12", "COMPONENTS 11").replace("    - TAP_0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;\n", ""))
    with pytest.raises(netlist.NetlistError, match="no instance of TAP"):
        netlist.check_block(CASE, path)


def test_def_and_netlist_counts_differ_fails(tmp_path):
    path = tmp_path / "extra.def"
    path.write_text(PLACED.read_text().replace("COMPONENTS 12", "COMPONENTS 13")
                    .replace("END COMPONENTS", "    - _3_ INV_X1 + PLACED ( 0 6660 ) N ;\nEND COMPONENTS"))
    with pytest.raises(netlist.NetlistError, match="holds 1 INV_X1 and .* 2"):
        netlist.check_block(CASE, path)


def test_def_count_unlike_its_list_fails(tmp_path):
    path = tmp_path / "short.def"
    path.write_text(PLACED.read_text().replace("COMPONENTS 12", "COMPONENTS 13"))
    with pytest.raises(netlist.NetlistError, match="gives 13 and lists 12"):
        netlist.count_def(path)


def test_missing_def_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no DEF"):
        netlist.check_block(CASE, tmp_path / "6_final.def")


def test_def_without_components_fails(tmp_path):
    path = tmp_path / "empty.def"
    path.write_text("VERSION 5.8 ;\nEND DESIGN\n")
    with pytest.raises(netlist.NetlistError, match="no COMPONENTS"):
        netlist.count_def(path)


def test_escaped_instance_name_is_counted():
    assert netlist.count(CASE)["FAM_X1"] == 1


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "no_buffer.v"
    path.write_text(CASE.read_text().replace("BUF_X4 input1", "INV_X4 input1"))
    with pytest.raises(netlist.NetlistError, match="no instance of BUF_X4"):
        netlist.check(netlist.count(path), netlist.logic_cells(), str(path))


def test_missing_flop_fails(tmp_path):
    path = tmp_path / "no_flop.v"
    path.write_text(CASE.read_text().replace("DFFR_X1 \\q$_DFF_PN0_", "FAM_X1 \\q$_DFF_PN0_"))
    with pytest.raises(netlist.NetlistError, match="no instance of DFFR_X1"):
        netlist.check(netlist.count(path), netlist.logic_cells(), str(path))


def test_two_missing_cells_are_both_named(tmp_path):
    path = tmp_path / "no_ties.v"
    path.write_text(CASE.read_text().replace("TIE_X1 tie1 (.HI(one));", "").replace("TIE_X1 tie2 (.LO(zero));", "")
                    .replace("INV_X1 _1_", "INV_X4 _1_"))
    with pytest.raises(netlist.NetlistError, match="no instance of INV_X1, TIE_X1"):
        netlist.check(netlist.count(path), netlist.logic_cells(), str(path))


def test_cell_outside_library_fails(tmp_path):
    path = tmp_path / "kit_cell.v"
    path.write_text(CASE.read_text().replace("endmodule", "  nokit__conb_1 tie3 (.HI(one));\nendmodule"))
    with pytest.raises(netlist.NetlistError, match="outside the library: nokit__conb_1"):
        netlist.check(netlist.count(path), netlist.logic_cells(), str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.count(tmp_path / "6_final.v")


def test_unclosed_module_fails(tmp_path):
    path = tmp_path / "cut.v"
    path.write_text(CASE.read_text().replace("endmodule", ""))
    with pytest.raises(netlist.NetlistError, match="not one closed module"):
        netlist.count(path)


def test_command_fails_on_missing_cell(tmp_path, capsys):
    path = tmp_path / "no_fah.v"
    path.write_text(CASE.read_text().replace("FAH_X1 hbit0 (.A(a), .B(b), .CI(zero));", ""))
    assert netlist.main([str(path), str(PLACED)]) == 1
    assert "no instance of FAH_X1" in capsys.readouterr().err
