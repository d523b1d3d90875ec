# ------------------------------------------------------------------------------
# test_no_inputs.py    Views of a cell with outputs and no inputs
# ------------------------------------------------------------------------------

import pytest

from ignis import characterise as ch
from ignis import datasheet, libread, liberty, verilog
from ignis.cells import load

TT, SS = "tt_025C_1v80", "ss_n40C_1v60"
CONDITIONS = {TT: ("tt", 1.8, 25.0), SS: ("ss", 1.6, -40.0)}

SCHEMATIC = """\
* ------------------------------------------------------------------------------
* TIE_X1.cdl    Tie-high and tie-low outputs
* ------------------------------------------------------------------------------
.SUBCKT TIE_X1 HI LO VPWR VGND
*.PININFO HI:O LO:O VPWR:B VGND:B
MN LO VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
MP HI VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS TIE_X1
"""


# ------------------------------------------------------------------------------
# Characteriser
# ------------------------------------------------------------------------------

@pytest.fixture
def bench(tmp_path, monkeypatch):
    models = tmp_path / ch.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "TIE_X1.spice"
    netlist.write_text(".subckt TIE_X1 HI LO VPWR VGND\n.ends\n")
    return ch.Bench("TIE_X1", ch.Corner(TT, "tt", 1.8, 25), netlist, [], ["HI", "LO"], load("TIE_X1").function)


def test_deck_is_one_operating_point_with_the_levels(bench):
    deck = bench.deck()
    assert bench.arcs == [] and bench.vectors() == []
    assert deck.count("\nop\n") == 1 and "tran" not in deck
    assert bench.leakage_keys() == ["leak."] and bench.level_keys() == ["level.HI", "level.LO"]
    assert 'echo "level.HI = $&level"' in deck and 'echo "level.LO = $&level"' in deck


@pytest.mark.parametrize("high, low, fails", [
    (1.77, 0.0, False),
    (1.76, 0.0, True),
    (1.8, 0.035, False),
    (1.8, 0.037, True),
])
def test_levels_just_inside_and_past_the_settled_share(bench, high, low, fails):
    values = {"level.HI": high, "level.LO": low}
    if fails:
        with pytest.raises(ch.CharacteriseError, match="sits at"):
            ch.check_levels(bench, values)
    else:
        ch.check_levels(bench, values)


def test_swapped_outputs_fail(bench):
    with pytest.raises(ch.CharacteriseError, match="HI sits at 0 V, not 1.8 V"):
        ch.check_levels(bench, {"level.HI": 0.0, "level.LO": 1.8})


def test_missing_level_fails(bench):
    with pytest.raises(ch.CharacteriseError, match="missing: level.LO"):
        ch.parse("leak. = 1E-12\nlevel.HI = 1.8\n", bench.leakage_keys() + bench.level_keys())


def test_tie_schematic_run(tmp_path):
    result = ch.characterise("TIE_X1", TT, "schematic", folder=tmp_path)
    assert result["inputs"] == [] and result["arcs"] == [] and result["capacitance_pf"] == {}
    assert result["levels_v"]["HI"] == pytest.approx(1.8, abs=1e-3)
    assert result["levels_v"]["LO"] == pytest.approx(0.0, abs=1e-3)
    [leakage] = result["leakage_nw"]
    assert leakage["state"] == {} and 0 < leakage["value"] < 10


# ------------------------------------------------------------------------------
# Liberty, Verilog and datasheet
# ------------------------------------------------------------------------------

def result(corner):
    process, vdd, temperature = CONDITIONS[corner]
    return {"cell": "TIE_X1", "corner": corner, "kind": "logic", "process": process, "vdd": vdd,
            "temperature": temperature, "inputs": [], "outputs": ["HI", "LO"], "function": {"HI": "1", "LO": "0"},
            "slews_ns": list(ch.SLEWS_NS), "loads_pf": list(ch.LOADS_PF), "capacitance_pf": {},
            "leakage_nw": [{"state": {}, "value": 0.25 if corner == TT else 0.01}], "arcs": []}


@pytest.fixture
def views(tmp_path):
    (tmp_path / "TIE_X1.lef").write_text("MACRO TIE_X1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.33 ;\nEND TIE_X1\n")
    (tmp_path / "TIE_X1.cdl").write_text(SCHEMATIC)
    files = {}
    for corner in (TT, SS):
        files[corner] = tmp_path / f"ignis__{corner}.lib"
        files[corner].write_text(liberty.write(corner, [result(corner)], tmp_path))
    return tmp_path, files


def test_liberty_has_functions_leakage_and_no_arcs(views):
    folder, files = views
    text = files[TT].read_text()
    assert "leakage_power ()" not in text and "when" not in text and "timing ()" not in text
    assert "cell_leakage_power : 0.25;" in text
    cell = liberty.read(files[TT])["cells"]["TIE_X1"]
    assert cell["area"] == pytest.approx(1.44 * 3.33)
    assert {pin: (entry["direction"], entry["function"], entry["timing"]) for pin, entry in cell["pins"].items()} == \
        {"HI": ("output", "1", []), "LO": ("output", "0", [])}


def test_verilog_assigns_constants_with_no_specify(views):
    folder, files = views
    text = verilog.module("TIE_X1", libread.Library(files[TT]), folder / "TIE_X1.cdl")
    assert "module TIE_X1 (HI, LO, VPWR, VGND);" in text
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text and "no path delays" in text


def test_datasheet_says_there_are_no_arcs(views):
    folder, files = views
    libraries = {corner: libread.Library(path) for corner, path in files.items()}
    text = datasheet.logic("TIE_X1", libraries, folder / "TIE_X1.lef", folder / "TIE_X1.cdl")
    assert "TIE_X1 has no inputs, so its outputs are constants and Liberty gives it no timing arcs." in text
    assert "0.25" in text.split("6. Leakage")[1] and "delay tt_025C_1v80" not in text


def test_datasheet_refuses_arcs_on_a_cell_with_no_inputs(views):
    folder, files = views
    text = files[SS].read_text().replace(
        'function           : "0";',
        'function           : "0";\n      timing () {\n        related_pin  : "HI";\n'
        '        timing_type  : combinational;\n        cell_rise (scalar) { values ("0.1"); }\n'
        '        cell_fall (scalar) { values ("0.1"); }\n      }')
    assert text != files[SS].read_text()
    files[SS].write_text(text)
    libraries = {corner: libread.Library(path) for corner, path in files.items()}
    with pytest.raises(datasheet.DatasheetError, match="no inputs but has timing arcs"):
        datasheet.logic("TIE_X1", libraries, folder / "TIE_X1.lef", folder / "TIE_X1.cdl")
