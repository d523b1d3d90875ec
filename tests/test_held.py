# ------------------------------------------------------------------------------
# test_held.py    Degraded-state currents of the hybrid adders
# ------------------------------------------------------------------------------

import json
import os
import subprocess

import pytest

from ignis import ROOT, datasheet
from ignis import characterise as ch
from ignis.cells import load

CELL = "FAH_X1"
CORNER = "tt_025C_1v80"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULTS = ROOT / "build" / "char" / CELL / f"{CORNER}.json"
TOLERANCE = 0.05


def bench(cell=CELL, degraded=None):
    description = load(cell)
    inputs = {"FAH_X1": ["A", "B", "CI"], "FAHN_X1": ["A_N", "B_N", "CI_N"]}[cell]
    return ch.Bench(cell, ch.corner(CORNER), NETLIST, inputs, list(description.function), description.function,
                    degraded=description.degraded if degraded is None else degraded)


# ------------------------------------------------------------------------------
# States and the states they are entered from
# ------------------------------------------------------------------------------

def test_hybrid_adder_degraded_states_and_their_entries():
    found = {ch.label(state): ch.label(before) for state, before in bench().held_states()}
    assert found == {"011": "111", "101": "001", "110": "010", "111": "011"}


def test_inverted_adder_degraded_states():
    found = {ch.label(state) for state, _ in bench("FAHN_X1").held_states()}
    assert found == {"010", "100", "110", "111"}


def test_node_degraded_in_every_state_fails():
    with pytest.raises(ch.CharacteriseError, match="no state one input away"):
        bench(degraded={"XNOR1": "1"}).held_states()


def test_cell_without_degraded_nodes_has_no_held_states():
    assert bench(degraded={}).held_states() == [] and bench(degraded={}).held_block() == []


# ------------------------------------------------------------------------------
# Datasheet columns
# ------------------------------------------------------------------------------

def write_results(folder, value=181.0, drop=False):
    entries = [{"state": {"A": 1, "B": 1, "CI": 1}, "from": {"A": 0, "B": 1, "CI": 1}, "after_ns": 20.0,
                "value": value}]
    (folder / CELL).mkdir(parents=True, exist_ok=True)
    text = json.dumps({"held_current_na": [] if drop else entries})
    (folder / CELL / f"{CORNER}.json").write_text(text)


def test_held_currents_are_read_by_state(tmp_path):
    write_results(tmp_path, 181.27)
    assert datasheet.held_currents(CELL, [CORNER], tmp_path) == {CORNER: {(1, 1, 1): (181.27, (0, 1, 1))}}


def test_missing_results_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no characterisation results"):
        datasheet.held_currents(CELL, [CORNER], tmp_path)


def test_garbled_results_fail(tmp_path):
    (tmp_path / CELL).mkdir()
    (tmp_path / CELL / f"{CORNER}.json").write_text('{"held_current_na": [{"state": 3}]}')
    with pytest.raises(datasheet.DatasheetError, match="no readable"):
        datasheet.held_currents(CELL, [CORNER], tmp_path)


# ------------------------------------------------------------------------------
# Cross-check: the tabled current against a second transient at a 1 ps step
# ------------------------------------------------------------------------------

def second_transient(state, before, folder):
    """Supply current (nA) 20 ns into the state, from a Gear transient at a 1 ps maximum step."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    if not NETLIST.is_file():
        raise AssertionError(f"no netlist at {NETLIST}; run make first")
    corner = ch.corner(CORNER)
    vdd, inputs = corner.vdd, ["A", "B", "CI"]
    t1, ramp, hold = 50e-12, 100e-12, ch.HELD_NS * 1e-9
    end = t1 + ramp + hold
    lines = [f"* {CELL} 20 ns into a degraded state", f'.lib "{pdk}/{ch.MODELS}" {corner.process}',
             f'.include "{NETLIST}"', f".temp {corner.temp:g}", ".option method=gear reltol=1e-4",
             f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0"]
    for pin, old, new in zip(inputs, before, state):
        lines.append(f"Vin_{pin} {pin} 0 PWL(0 {old * vdd:g} {t1:g} {old * vdd:g} {t1 + ramp:g} {new * vdd:g})")
    lines += [f"Xcell A B CI CON S VPWR VGND {CELL}", "Cload_CON CON 0 12f", "Cload_S S 0 12f",
              ".control", "set num_threads=1", f"tran 1p {end:.9g} 0 1p",
              f"meas tran held AVG i(vpower) FROM={end - 1e-9:.9g} TO={end:.9g}",
              "let held = -held*1e9", 'echo "check.held = $&held"', ".endc", ".end"]
    deck = folder / "held.sp"
    deck.write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    return ch.parse(out.stdout, ["check.held"])["check.held"]


def test_tabled_held_current_matches_a_second_transient(tmp_path):
    if not RESULTS.is_file():
        raise AssertionError(f"no characterisation results at {RESULTS}; run make first")
    entries = json.loads(RESULTS.read_text())["held_current_na"]
    entry = next(e for e in entries if list(e["state"].values()) == [1, 1, 1])
    state, before = tuple(entry["state"].values()), tuple(entry["from"].values())
    again = second_transient(state, before, tmp_path)
    assert abs(entry["value"] - again) <= TOLERANCE * again, (entry["value"], again)
