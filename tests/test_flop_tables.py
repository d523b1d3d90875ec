# ------------------------------------------------------------------------------
# test_flop_tables.py    DFFR_X1 constraint entries against a 1 ps re-simulation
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

# The tabled value is the passing end of a bracket, so at a 1 ps step it must pass
# and a value 1 ps below it must fail.
BELOW_PS = 1.0
SLOW = 2                        # index of the 1.5 ns slews


def tabled(path, cell, point, kind="setup"):
    """{'rise': ns, 'fall': ns} of D's setup_rising or hold_rising tables at one point."""
    library = Library(path)
    timings = [timing for timing in library.pin(cell, "D").all("timing")
               if timing.get("timing_type") == f"{kind}_rising"]
    if len(timings) != 1:
        raise LibertyError(f"{path}: {cell} has {len(timings)} {kind}_rising groups on D")
    found = {}
    for edge in ("rise", "fall"):
        groups = timings[0].all(f"{edge}_constraint")
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} has {len(groups)} {kind} {edge}_constraint tables")
        clocks, datas, rows = library.constraint(groups[0])
        if [round(s, 6) for s in clocks] != list(sq.CONSTRAINT_SLEWS_NS) or \
                [round(s, 6) for s in datas] != list(sq.CONSTRAINT_SLEWS_NS):
            raise LibertyError(f"{path}: {cell} {kind} index differs from the characteriser's")
        found[edge] = rows[point][point] * library.time_unit * 1e9
    return found


def test_tabled_setup_reads_both_edges():
    found = tabled(LIBRARY, CELL, POINT)
    assert set(found) == {"rise", "fall"}


def test_missing_setup_table_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(LIBRARY.read_text().replace("timing_type : setup_rising;", "timing_type : setup_falling;"))
    with pytest.raises(LibertyError, match="0 setup_rising"):
        tabled(path, CELL, POINT)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    flop = sq.Flop(CELL, tuple(cdl.read(CELL).ports))
    session = sq.Prober(flop, ch.corner(CORNER), NETLIST, tmp_path_factory.mktemp("flop"), REFERENCE)
    yield session
    session.close()


def verdict(prober, point, kind, values):
    ramp = sq.ramp_ns(sq.CONSTRAINT_SLEWS_NS[point])
    delays, _ = sq.clock_delays(prober, sq.CONSTRAINT_SLEWS_NS[point], sq.CONSTRAINT_LOAD_PF)
    settled = {key: value[0] for key, value in delays.items()}
    schedule = sq.Schedule(prober.flop)
    for edge, level in (("rise", 1), ("fall", 0)):
        sq.constraint_window(schedule, kind, level, values[edge], ramp, ramp, settled)
    found = prober.verdicts(schedule, prober.run(schedule, probe=True))
    return {edge: found[f"{kind}.{edge}"] for edge in ("rise", "fall")}


def check_entry(prober, point, kind):
    table = tabled(LIBRARY, CELL, point, kind)
    at = verdict(prober, point, kind, table)
    below = verdict(prober, point, kind, {edge: value - BELOW_PS * 1e-3 for edge, value in table.items()})
    assert at == {"rise": True, "fall": True}, f"{kind} {table} ns fails at the table"
    assert below == {"rise": False, "fall": False}, f"{kind} {table} ns passes {BELOW_PS} ps below the table"


def test_tabled_setup_holds_at_a_one_ps_step(reference):
    check_entry(reference, POINT, "setup")


@pytest.mark.xfail(strict=True, reason="listed miss accuracy:dffr_hold_slow_slews on signoff/pending: "
                                       "the tabled hold lies about 2 ps below the threshold at a 1 ps step")
def test_tabled_hold_at_slow_slews_holds_at_a_one_ps_step(reference):
    check_entry(reference, SLOW, "hold")
