# ------------------------------------------------------------------------------
# test_flop_tables.py    DFFR_X1 setup entry against a 1 ps re-simulation
# ------------------------------------------------------------------------------

import pytest

from ignis import ROOT, cdl
from ignis import characterise as ch
from ignis import sequential as sq
from ignis.libread import Library, LibertyError

CELL = "DFFR_X1"
CORNER = "tt_025C_1v80"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = ROOT / "lib" / f"ignis__{CORNER}.lib"
POINT = 1                       # index of the constraint slews, for data and clock alike
REFERENCE = ch.Integration("trap", sq.PROBE.truncation, 1e-12)

# The tabled value is the passing end of a bracket found with coarse steps and
# fine spans, so the threshold at a 1 ps step must lie just below it.
ABOVE_PS = 0.5
BELOW_PS = 1.0


def tabled_setup(path, cell, point):
    """{'rise': ns, 'fall': ns} of D's setup_rising tables at one point."""
    library = Library(path)
    timings = [timing for timing in library.pin(cell, "D").all("timing")
               if timing.get("timing_type") == "setup_rising"]
    if len(timings) != 1:
        raise LibertyError(f"{path}: {cell} has {len(timings)} setup_rising groups on D")
    found = {}
    for edge in ("rise", "fall"):
        groups = timings[0].all(f"{edge}_constraint")
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} has {len(groups)} setup {edge}_constraint tables")
        clocks, datas, rows = library.constraint(groups[0])
        if [round(s, 6) for s in clocks] != list(sq.CONSTRAINT_SLEWS_NS) or \
                [round(s, 6) for s in datas] != list(sq.CONSTRAINT_SLEWS_NS):
            raise LibertyError(f"{path}: {cell} setup index differs from the characteriser's")
        found[edge] = rows[point][point] * library.time_unit * 1e9
    return found


def test_tabled_setup_reads_both_edges():
    found = tabled_setup(LIBRARY, CELL, POINT)
    assert set(found) == {"rise", "fall"}


def test_missing_setup_table_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(LIBRARY.read_text().replace("timing_type : setup_rising;", "timing_type : setup_falling;"))
    with pytest.raises(LibertyError, match="0 setup_rising"):
        tabled_setup(path, CELL, POINT)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    flop = sq.Flop(CELL, tuple(cdl.read(CELL).ports))
    session = sq.Prober(flop, ch.corner(CORNER), NETLIST, tmp_path_factory.mktemp("flop"), REFERENCE)
    yield session
    session.close()


def setup_verdict(prober, settled, values):
    schedule = sq.Schedule(prober.flop)
    ramp = sq.ramp_ns(sq.CONSTRAINT_SLEWS_NS[POINT])
    for edge, level in (("rise", 1), ("fall", 0)):
        sq.constraint_window(schedule, "setup", level, values[edge], ramp, ramp, settled)
    verdict = prober.verdicts(schedule, prober.run(schedule, probe=True))
    return {edge: verdict[f"setup.{edge}"] for edge in ("rise", "fall")}


def test_tabled_setup_holds_at_a_one_ps_step(reference):
    delays, _ = sq.clock_delays(reference, sq.CONSTRAINT_SLEWS_NS[POINT], sq.CONSTRAINT_LOAD_PF)
    settled = {key: value[0] for key, value in delays.items()}
    table = tabled_setup(LIBRARY, CELL, POINT)
    above = setup_verdict(reference, settled, {edge: value + ABOVE_PS * 1e-3 for edge, value in table.items()})
    below = setup_verdict(reference, settled, {edge: value - BELOW_PS * 1e-3 for edge, value in table.items()})
    assert above == {"rise": True, "fall": True}, f"setup {table} ns fails {ABOVE_PS} ps above the table"
    assert below == {"rise": False, "fall": False}, f"setup {table} ns passes {BELOW_PS} ps below the table"
