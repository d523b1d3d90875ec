# ------------------------------------------------------------------------------
# test_tables.py    FAM_X1 table corners against a 1 ps re-simulation
# ------------------------------------------------------------------------------

import subprocess

import pytest

from ignis import ROOT, cdl
from ignis import characterise as ch
from ignis.cells import load
from ignis.libread import Library, LibertyError

CELL = "FAM_X1"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
ARC = ("A", "S", "positive_unate")
POINTS = [(0, 0), (len(ch.SLEWS_NS) - 1, len(ch.LOADS_PF) - 1)]
TOLERANCE = 0.02
SETTLE_FLOOR = 2e-9             # least settling time, so inner nodes are quiet before the second edge
KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


# ------------------------------------------------------------------------------
# Tabled values, simulated values and their comparison
# ------------------------------------------------------------------------------

def tabled(path, cell, arc, points):
    """{(edge, 'delay' or 'slew', i, j): seconds} of one arc, from a Liberty file."""
    library = Library(path)
    pin, related, sense = arc[1], arc[0], arc[2]
    timings = [timing for timing in library.pin(cell, pin).all("timing")
               if timing.get("related_pin") == related and timing.get("timing_sense") == sense]
    if len(timings) != 1:
        raise LibertyError(f"{path}: {cell} has {len(timings)} timing groups from {related} to {pin}, {sense}")
    found = {}
    for edge, names in KINDS.items():
        for kind, name in zip(("delay", "slew"), names):
            groups = timings[0].all(name)
            if len(groups) != 1:
                raise LibertyError(f"{path}: {cell} {related} to {pin} has {len(groups)} {name} tables")
            table = library.table(groups[0])
            if [round(s, 6) for s in table.slews] != list(ch.SLEWS_NS) or \
                    [round(c, 6) for c in table.loads] != list(ch.LOADS_PF):
                raise LibertyError(f"{path}: {name} index differs from the characteriser's")
            for i, j in points:
                found[(edge, kind, i, j)] = table.values[i][j] * library.time_unit
    return found


def simulated(bench, arc, values, points):
    """{(edge, 'delay' or 'slew', i, j): seconds} of the slowest side state at each point."""
    found = {}
    vectors = [ch.Vector(arc.input, arc.sides, state) for state in arc.states]
    for i, j in points:
        for edge in KINDS:
            delays, slews = {}, {}
            for vector in vectors:
                window = "1" if bench.switching(vector)[arc.output] == edge else "2"
                key = f"check.{vector.tag}.{i + 1}.{j + 1}.{arc.output}"
                delays[vector.state] = values[f"{key}.d{window}"]
                slews[vector.state] = values[f"{key}.s{window}"]
            state = ch.slowest(delays)
            found[(edge, "delay", i, j)] = delays[state]
            found[(edge, "slew", i, j)] = slews[state]
    return found


def misses(table, simulation, tolerance=TOLERANCE):
    """Entries whose tabled value is more than the tolerance away from the simulation."""
    if set(table) != set(simulation):
        raise ValueError("tabled and simulated entries differ")
    found = []
    for key in sorted(table):
        edge, kind, i, j = key
        share = table[key] / simulation[key] - 1
        if abs(share) > tolerance:
            found.append(f"{edge} {kind} at slew {ch.SLEWS_NS[i]} ns, load {ch.LOADS_PF[j]} pF: table "
                         f"{table[key] * 1e12:.2f} ps, 1 ps step {simulation[key] * 1e12:.2f} ps ({100 * share:+.2f}%)")
    return found


def settles(table, points):
    """Settling time after the ramp at each load index, from the tabled delay and slew."""
    found = [0.0] * len(ch.LOADS_PF)
    for i, j in points:
        longest = max(table[(edge, "delay", i, j)] + ch.SETTLE_SLEWS * table[(edge, "slew", i, j)] for edge in KINDS)
        found[j] = max(found[j], longest, SETTLE_FLOOR)
    return found


# ------------------------------------------------------------------------------
# Checks of the comparison
# ------------------------------------------------------------------------------

def test_a_table_just_inside_two_percent_passes():
    simulation = {("rise", "delay", 0, 0): 100e-12, ("rise", "slew", 0, 0): 50e-12}
    table = {("rise", "delay", 0, 0): 101.99e-12, ("rise", "slew", 0, 0): 49.01e-12}
    assert misses(table, simulation) == []


def test_a_table_just_past_two_percent_fails_either_way():
    simulation = {("rise", "delay", 0, 0): 100e-12, ("rise", "slew", 0, 0): 50e-12}
    table = {("rise", "delay", 0, 0): 102.01e-12, ("rise", "slew", 0, 0): 48.99e-12}
    found = misses(table, simulation)
    assert len(found) == 2
    assert "rise delay at slew 0.01 ns, load 0.0005 pF: table 102.01 ps, 1 ps step 100.00 ps (+2.01%)" in found


def test_unmatched_entries_fail():
    with pytest.raises(ValueError, match="differ"):
        misses({("rise", "delay", 0, 0): 1e-10}, {("fall", "delay", 0, 0): 1e-10})


@pytest.mark.parametrize("delays, slew", [((300e-12, 400e-12), 60e-12), ((400e-12, 300e-12), 40e-12)])
def test_the_slowest_state_is_compared_in_either_order(delays, slew):
    arc = ch.Arc("A", "S", "positive_unate", ("B", "CI"), ((0, 0), (1, 1)))
    bench = ch.Bench(CELL, ch.Corner("tt_025C_1v80", "tt", 1.8, 25), NETLIST, ["A", "B", "CI"], ["CO", "S"],
                     load(CELL).function)
    values = {}
    for state, delay, edge in zip(arc.states, delays, (40e-12, 60e-12)):
        tag = ch.Vector("A", ("B", "CI"), state).tag
        for window in "12":
            values[f"check.{tag}.1.1.S.d{window}"] = delay
            values[f"check.{tag}.1.1.S.s{window}"] = edge
    found = simulated(bench, arc, values, [(0, 0)])
    assert found[("rise", "delay", 0, 0)] == found[("fall", "delay", 0, 0)] == 400e-12
    assert found[("rise", "slew", 0, 0)] == slew


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        tabled(tmp_path / "none.lib", CELL, ARC, POINTS)


def test_liberty_without_the_cell_fails():
    with pytest.raises(LibertyError, match="no cell FAM_X1"):
        tabled(ROOT / "tests" / "cases" / "sample_tt.lib", CELL, ARC, POINTS)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (FAM_X1) {\n    area : 27.17;\n")
    with pytest.raises(LibertyError, match="expected"):
        tabled(path, CELL, ARC, POINTS)


# ------------------------------------------------------------------------------
# Re-simulation of the committed tables
# ------------------------------------------------------------------------------

def test_fam_corner_entries_match_a_one_picosecond_step(tmp_path):
    """Smallest and largest slew and load of one arc, both side states, both corners.

    The two corners run side by side, one ngspice session each, and take about
    30 s on two cores. The netlist comes from make, which CI runs before pytest.
    """
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist at {NETLIST}: run make extract first")
    schematic = cdl.read(CELL)
    inputs = [p for p in schematic.ports if schematic.directions.get(p) == "input"]
    outputs = [p for p in schematic.ports if schematic.directions.get(p) == "output"]

    runs = []
    for corner_name in CORNERS:
        liberty = ROOT / "lib" / f"ignis__{corner_name}.lib"
        if not liberty.is_file():
            pytest.fail(f"no committed Liberty at {liberty}: run make update first")
        table = tabled(liberty, CELL, ARC, POINTS)
        bench = ch.Bench(CELL, ch.corner(corner_name), NETLIST, inputs, outputs, load(CELL).function,
                         integration=ch.REFERENCE)
        [arc] = [arc for arc in bench.arcs if (arc.input, arc.output, arc.sense) == ARC]
        vectors = [ch.Vector(arc.input, arc.sides, state) for state in arc.states]
        lines = bench.circuit() + ["", ".control", "set num_threads=1"]
        for vector in vectors:
            lines += bench.vector_block(vector, POINTS, settles(table, POINTS), "check")
        lines += ["quit", ".endc", ".end", ""]
        folder = tmp_path / corner_name
        folder.mkdir()
        (folder / "deck.sp").write_text("\n".join(lines))
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        runs.append((corner_name, table, bench, arc, vectors, process))

    found = []
    for corner_name, table, bench, arc, vectors, process in runs:
        output, _ = process.communicate(timeout=600)
        assert process.returncode == 0, f"{corner_name}: ngspice exited with {process.returncode}"
        assert not ch.errors(output), f"{corner_name}: {ch.errors(output)[0]}"
        expected = [name for vector in vectors for name in bench.expected(vector, "check", POINTS)]
        values = ch.parse(output, expected)
        for vector in vectors:
            ch.check_settled(bench, vector, values, "check", POINTS)
        found += [f"{corner_name} {text}" for text in misses(table, simulated(bench, arc, values, POINTS))]
    assert not found, "tabled entries of " + " ".join(ARC) + " off the 1 ps re-simulation:\n" + "\n".join(found)
