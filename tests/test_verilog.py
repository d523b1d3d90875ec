# ------------------------------------------------------------------------------
# test_verilog.py    Verilog models and their specify delays
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from ignis import ROOT, libread, verilog
from ignis.cells import NAMES
from ignis.libread import LibertyError

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "sample_tt.lib"
SCHEMATICS = CASES / "sample.cdl"


def written(cell, library_file=TYPICAL):
    return verilog.module(cell, libread.Library(library_file), SCHEMATICS)


def specify(text):
    """{(condition, input, output): (rise, fall)} in ns, read back from the model."""
    found = {}
    for condition, source, sink, rise, fall in re.findall(
            r"^\s*(?:if \((.*?)\) )?\((\w+) [-+]?=> (\w+)\)\s*= \(([\d.]+), ([\d.]+)\);", text, re.M):
        found[condition, source, sink] = (float(rise), float(fall))
    return found


def entry(library, cell, related, when, kind, row, column):
    """One table entry, taken by its indexes in values(), so the pick is checked apart from the reader's axes."""
    pin = library.cell(cell).find("pin", "Y")
    timing = next(t for t in pin.all("timing") if t.get("related_pin") == related and t.get("when", "") == when)
    text = timing.all(kind)[0].complex["values"][0]
    return float(text[row].split(",")[column])


# ------------------------------------------------------------------------------
# Specify delays against the tables
# ------------------------------------------------------------------------------

def test_inverter_delay_is_the_table_entry_below_both_targets():
    library = libread.Library(TYPICAL)
    delays = specify(written("INV_X1"))
    # 0.05 ns is nearer 0.01 than 0.1, and 2.3 fF nearer 1 fF than 4 fF
    rise, fall = entry(library, "INV_X1", "A", "", "cell_rise", 0, 0), entry(library, "INV_X1", "A", "", "cell_fall", 0, 0)
    assert (rise, fall) == (0.011, 0.012)
    assert list(delays) == [("", "A", "Y")]
    assert delays["", "A", "Y"] == pytest.approx((rise, fall), abs=1e-6)


def test_transposed_table_is_read_above_both_targets():
    library = libread.Library(TYPICAL)
    delays = specify(written("XOR_X1"))
    # values() rows are loads here: 2.3 fF is nearer 3 fF than 0.5 fF, and 0.05 ns nearer 0.07 than 0.02
    expected = (entry(library, "XOR_X1", "A", "", "cell_rise", 1, 1), entry(library, "XOR_X1", "A", "", "cell_fall", 1, 1))
    assert expected == (0.055, 0.065)
    assert delays["", "A", "Y"] == pytest.approx(expected, abs=1e-6)


def test_conditional_arcs_keep_their_condition_and_sense():
    library = libread.Library(TYPICAL)
    text = written("XOR_X1")
    delays = specify(text)
    for condition, when in (("~A", "!A"), ("A", "A")):
        expected = tuple(entry(library, "XOR_X1", "B", when, kind, 0, 0) for kind in ("cell_rise", "cell_fall"))
        assert delays[condition, "B", "Y"] == pytest.approx(expected, abs=1e-6)
    assert "if (~A) (B +=> Y)" in text and "if (A) (B -=> Y)" in text
    assert re.search(r"^\s*\(A => Y\)", text, re.M), "a non-unate arc has no polarity"


def test_every_arc_is_written_once():
    assert len(specify(written("XOR_X1"))) == 3
    assert len(specify(written("INV_X1"))) == 1


def edge_paths(text):
    """{(edge, input, output): (rise, fall)} in ns, the edge-sensitive paths of a flip-flop model."""
    found = {}
    for edge, source, sink, rise, fall in re.findall(
            r"^\s*\((posedge|negedge) (\w+) => \((\w+) : \w+\)\)\s*= \(([\d.]+), ([\d.]+)\);", text, re.M):
        found[edge, source, sink] = (float(rise), float(fall))
    return found


# A clear arc has one table, which the model gives for both edges.
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge", "clear": "negedge", "preset": "negedge"}


def test_committed_models_hold_the_typical_entries():
    library = libread.Library(verilog.library_path(verilog.TYPICAL))
    assert library.time_unit == 1e-9 and library.capacitance_unit == 1e-12
    load = float(library.pin("INV_X1", "A").get("capacitance"))
    closest = lambda axis, aim: min(range(len(axis)), key=lambda index: abs(axis[index] - aim))
    for cell in NAMES:
        text = (ROOT / "verilog" / f"{cell}.v").read_text()
        paths, edges = {}, {}
        for pin in library.cell(cell).all("pin") if library.group.find("cell", cell) else []:
            for timing in pin.all("timing"):
                kind = timing.get("timing_type") or "combinational"
                tables = [library.table(timing.all(f"cell_{edge}")[0]) for edge in ("rise", "fall")
                          if timing.all(f"cell_{edge}")]
                if not tables:
                    continue
                delays = [table.values[closest(table.slews, 0.05)][closest(table.loads, load)] for table in tables]
                delays = tuple(delays * 2 if len(delays) == 1 else delays)
                if kind == "combinational":
                    when = timing.get("when")
                    paths[libread.write(libread.expression(when)) if when else "", timing.get("related_pin"), pin.name] = delays
                else:
                    edges[EDGES[kind], timing.get("related_pin"), pin.name] = delays
        for expected, found in ((paths, specify(text)), (edges, edge_paths(text))):
            assert set(found) == set(expected), cell
            for key, delays in expected.items():
                assert found[key] == pytest.approx(delays, abs=1e-6), (cell, key)


def test_committed_flop_model_has_its_edge_paths():
    text = (ROOT / "verilog" / "DFFR_X1.v").read_text()
    assert set(edge_paths(text)) == {("posedge", "CLK", "Q"), ("posedge", "CLK", "QN"),
                                     ("negedge", "RESET_B", "Q"), ("negedge", "RESET_B", "QN")}


# ------------------------------------------------------------------------------
# Nearest point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis, aim, index", [
    ([0.01, 0.1, 0.5], 0.05, 0),       # 0.04 below, 0.05 above
    ([0.02, 0.07, 0.3], 0.05, 1),      # 0.03 below, 0.02 above
    ([0.5, 0.1, 0.01], 0.05, 2),       # descending axis
    ([0.01, 0.1, 0.5], 0.9, 2),        # past the last point
    ([0.01, 0.1, 0.5], 0.0, 0),        # before the first point
    ([0.0, 0.1], 0.05, 0),             # a tie goes to the lower index
])
def test_nearest_point(axis, aim, index):
    assert verilog.nearest(axis, aim) == index


def test_target_uses_the_inverter_input_in_library_units():
    library = libread.Library(TYPICAL)
    slew, load = verilog.target(library)
    assert slew == pytest.approx(0.05)
    assert load == pytest.approx(0.0023)


def test_units_are_scaled(tmp_path):
    text = TYPICAL.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    path = tmp_path / "scaled.lib"
    path.write_text(text)
    library = libread.Library(path)
    assert verilog.target(library) == pytest.approx((50.0, 0.0023))
    # in ps the slew aim lies past the last index, and the values are 1000 times smaller in ns
    assert specify(written("INV_X1", path))["", "A", "Y"] == pytest.approx((0.101e-3, 0.102e-3), abs=1e-9)


# ------------------------------------------------------------------------------
# Module
# ------------------------------------------------------------------------------

def test_ports_follow_the_schematic_with_supplies_inout():
    text = written("XOR_X1")
    assert "module XOR_X1 (A, B, Y, VPWR, VGND);" in text
    declared = re.findall(r"^\s*(input|output|inout)\s+(\w+);", text, re.M)
    assert declared == [("input", "A"), ("input", "B"), ("output", "Y"), ("inout", "VPWR"), ("inout", "VGND")]
    assert "assign Y = A ^ B;" in text


def test_first_lines_name_the_generator_and_liberty():
    lines = written("INV_X1").splitlines()
    assert lines[1].startswith("// INV_X1.v")
    assert "Generated by ignis.verilog from tests/cases/sample_tt.lib" in lines[3]


def test_cell_without_logic_has_supplies_only(tmp_path):
    paths = verilog.write(["TAP"], tmp_path / "absent.lib", tmp_path)
    text = paths[0].read_text()
    assert "module TAP (VPWR, VGND);" in text
    assert "specify" not in text and "assign" not in text


def test_model_simulates_with_its_delays(tmp_path):
    (tmp_path / "cells.v").write_text(written("XOR_X1"))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench; reg a = 0, b = 0; wire y; wire [1:0] tied = 2'b10;",
        "XOR_X1 dut (.A(a), .B(b), .Y(y), .VPWR(tied[1]), .VGND(tied[0]));",
        "initial begin #1 a = 1; #0.050 $display(\"EARLY %b\", y); #0.010 $display(\"LATE %b\", y);",
        "b = 1; #0.215 $display(\"EARLY %b\", y); #0.010 $display(\"LATE %b\", y); $finish; end",
        "endmodule", ""]))
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "cells.v"], cwd=tmp_path, check=True)
    shown = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    # A rises with B low: Y rises after 55 ps; then B rises with A high: Y falls after 221 ps
    assert re.findall(r"(EARLY|LATE) ([01x])", shown) == [("EARLY", "0"), ("LATE", "1"), ("EARLY", "1"), ("LATE", "0")]


# ------------------------------------------------------------------------------
# Liberty expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, written", [
    ("!A", "~A"),
    ("A B + C", "(A & B) | C"),
    ("A^B&C", "(A ^ B) & C"),
    ("A'", "~A"),
    ("(A&B)|(CI&(A|B))", "(A & B) | (CI & (A | B))"),
    ("!(A+B)", "~(A | B)"),
    ("1", "1'b1"),
])
def test_expressions(liberty, written):
    assert libread.write(libread.expression(liberty)) == written


@pytest.mark.parametrize("text", ["A &", "(A | B", "A ) B", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(LibertyError, match="cannot read the expression"):
        libread.expression(text)


# ------------------------------------------------------------------------------
# Missing and garbled Liberty
# ------------------------------------------------------------------------------

def test_missing_liberty_fails_clearly(tmp_path, capsys):
    assert verilog.main(["INV_X1", "--lib", str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1
    assert "no Liberty file at" in capsys.readouterr().err
    assert not (tmp_path / "INV_X1.v").exists()


def garbled(tmp_path, old, new):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("library (sample_tt) {", "library (sample_tt)", r"garbled.lib:\d+: expected"),
    ('values ("0.012, 0.022, 0.062"', 'values ("0.012, 0.022"', "values are not 3 rows of 3"),
    ('values ("0.012, 0.022, 0.062"', 'values ("0.012, 0.0x22, 0.062"', "is not a list of numbers"),
    ("cell_fall (delay_3x3)", "cell_fell (delay_3x3)", "has no cell_fall"),
    ("capacitance : 0.0023;", "", "cell INV_X1 pin A has no number 'capacitance'"),
    ("cell_rise (delay_3x3)", "cell_rise (delay_9x9)", "unknown template 'delay_9x9'"),
    ('time_unit : "1ns"', 'time_unit : "1 fortnight"', "cannot read the unit"),
    ('function : "!A"', 'function : "!A &"', "cannot read the expression"),
    ("are read. */", "are read.", "unclosed comment"),
])
def test_garbled_liberty_fails_clearly(tmp_path, old, new, message):
    with pytest.raises((LibertyError, verilog.ModelError), match=message):
        written("INV_X1", garbled(tmp_path, old, new))


def test_cell_absent_from_liberty_fails(tmp_path):
    path = garbled(tmp_path, "cell (XOR_X1)", "cell (XNOR_X1)")
    with pytest.raises(LibertyError, match="no cell XOR_X1"):
        written("XOR_X1", path)


def test_sequential_arc_is_refused(tmp_path):
    path = garbled(tmp_path, "timing_sense : negative_unate;", "timing_type : rising_edge;")
    with pytest.raises(verilog.ModelError, match="combinational arcs only, and this one is rising_edge"):
        written("INV_X1", path)


def test_garbled_liberty_stops_the_command(tmp_path, capsys):
    path = garbled(tmp_path, "library (sample_tt) {", "library (sample_tt)")
    assert verilog.main(["INV_X1", "--lib", str(path), "--out", str(tmp_path)]) == 1
    assert "ignis.verilog: " in capsys.readouterr().err
