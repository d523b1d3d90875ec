# ------------------------------------------------------------------------------
# test_sequential.py    Flip-flop search and probe tests
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from ignis import characterise as ch
from ignis import liberty
from ignis import sequential as sq

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "dffr_standin.spice"
FLOP = sq.Flop("dffr_standin", ("D", "CLK", "RESET_B", "Q", "QN", "VPWR", "VGND"), slave="s1", master="m1")


def threshold_probe(threshold):
    return lambda value: value >= threshold


def run(search, passes):
    while not search.done:
        value, _ = search.probe()
        search.record(passes(value))
    return search.value


# ------------------------------------------------------------------------------
# Bracket rules
# ------------------------------------------------------------------------------

def test_first_point_takes_twelve_steps_over_two_ns():
    search = sq.first_search("setup")
    found = run(search, threshold_probe(0.2371))
    assert search.probes == 12
    assert 0.2371 <= found <= 0.2371 + 2.0 / 2 ** 12


def test_neighbour_takes_eight_steps_within_a_fifty_ps_bracket():
    search = sq.neighbour_search("setup", 0.240)
    found = run(search, threshold_probe(0.2371))
    assert search.probes == 8
    assert 0.2371 <= found <= 0.2371 + 0.0004


def test_bracket_that_misses_once_widens_to_the_first_range():
    search = sq.neighbour_search("hold", 0.300)
    found = run(search, threshold_probe(-0.4125))
    # Both fine steps of the wide bisection fail here, so its coarse passing end is probed once more.
    assert search.widened and search.probes == 8 + 12 + 1
    assert -0.4125 <= found <= -0.4125 + 2.0 / 2 ** 12


@pytest.mark.parametrize("threshold", [1.5, -1.5])
def test_bracket_that_misses_twice_fails(threshold):
    search = sq.neighbour_search("setup", 0.100)
    with pytest.raises(ch.CharacteriseError, match="missed"):
        run(search, threshold_probe(threshold))
    assert search.widened


def test_first_point_that_misses_fails():
    with pytest.raises(ch.CharacteriseError, match="every probe passed again"):
        run(sq.first_search("setup"), threshold_probe(-1.2))


@pytest.mark.parametrize("threshold", [0.0, 0.00013, -0.00021])
def test_entry_at_a_zero_crossing_is_found_to_four_tenths_of_a_ps(threshold):
    # The neighbour's result was 5 ps, as in the kit's dfrtp_1 hold table.
    search = sq.neighbour_search("hold", 0.005)
    found = run(search, threshold_probe(threshold))
    assert threshold <= found <= threshold + 0.0004
    assert threshold_probe(threshold)(found)
    assert not threshold_probe(threshold)(found - 0.0004)


def run_fine(search, passes):
    """As run, for a probe that is told whether it is fine."""
    while not search.done:
        value, fine = search.probe()
        search.record(passes(value, fine))
    return search.value


def coarse_and_fine(coarse, fine):
    return lambda value, is_fine: value >= (fine if is_fine else coarse)


def test_passing_end_confirmed_by_a_fine_step_costs_no_extra_probe():
    search = sq.neighbour_search("setup", 0.240)
    found = run_fine(search, coarse_and_fine(0.2371, 0.2371))
    assert search.probes == 8 and 0.2371 <= found <= 0.2371 + 0.0004


def test_coarse_pass_that_fails_fine_is_raised_until_it_passes():
    # Coarse probes pass from 237.1 ps, fine ones from 238.3 ps: the tabled end must pass fine.
    search = sq.neighbour_search("setup", 0.240)
    found = run_fine(search, coarse_and_fine(0.2371, 0.2383))
    assert 0.2383 <= found <= 0.2383 + 100e-3 / 2 ** 8
    assert search.probes > 8


def test_coarse_pass_that_always_fails_fine_fails_the_run():
    # Eight raises of 0.39 ps reach about 3 ps, short of a fine threshold 10 ps above the coarse one.
    search = sq.neighbour_search("setup", 0.240)
    with pytest.raises(ch.CharacteriseError, match="setup: the passing end failed with fine steps"):
        run_fine(search, coarse_and_fine(0.2371, 0.2471))


def test_confirmation_in_both_orders_of_coarse_and_fine():
    # A fine threshold below the coarse one needs no confirmation; one above it does.
    low = sq.neighbour_search("setup", 0.240)
    assert run_fine(low, coarse_and_fine(0.2383, 0.2371)) >= 0.2371
    high = sq.neighbour_search("setup", 0.240)
    assert run_fine(high, coarse_and_fine(0.2371, 0.2383)) >= 0.2383


def test_last_two_steps_are_fine():
    search = sq.neighbour_search("setup", 0.1)
    flags = []
    while not search.done:
        value, fine = search.probe()
        flags.append(fine)
        search.record(value >= 0.09)
    assert flags == [False] * 6 + [True] * 2


def test_pulse_search_starts_at_its_ramp():
    ramp = sq.ramp_ns(1.5)
    search = sq.pulse_search("clock_high", ramp)
    values = []
    while not search.done:
        value, _ = search.probe()
        values.append(value)
        search.record(value >= ramp + 0.8)
    assert min(values) > ramp and search.value == pytest.approx(ramp + 0.8, abs=2.0 / 2 ** 12)


def test_pulse_neighbour_carries_the_change_in_ramp():
    search = sq.pulse_search("clock_high", 2.5, previous=(0.5, 0.3333))
    value, _ = search.probe()
    assert value == pytest.approx(0.5 + 2.5 - 0.3333)


def test_pulse_that_passes_at_its_ramp_is_tabled_at_the_ramp():
    search = sq.pulse_search("reset_low", 2.5)
    assert run(search, lambda value: True) == pytest.approx(2.5, abs=2.0 / 2 ** 12)


def test_pulse_that_never_passes_fails():
    with pytest.raises(ch.CharacteriseError, match="every probe failed"):
        run(sq.pulse_search("reset_low", 0.0167), lambda value: False)


def test_worse_of_two_in_either_order():
    assert sq.worse(0.120, 0.095) == 0.120
    assert sq.worse(0.095, 0.120) == 0.120
    assert sq.worse(-0.010, -0.030) == -0.010
    assert sq.worse(-0.030, -0.010) == -0.010


def test_searches_side_by_side_share_transients():
    rise, fall = sq.first_search("rise"), sq.neighbour_search("fall", 0.1)
    calls = []

    def probe(values):
        calls.append(sorted(values))
        return {name: value >= (0.2 if name == "rise" else 0.09) for name, (value, _) in values.items()}

    assert sq.run_together([rise, fall], probe) == 12
    assert calls[0] == ["fall", "rise"] and calls[-1] == ["rise"]


def test_probe_without_a_result_fails():
    with pytest.raises(ch.CharacteriseError, match="gave no result"):
        sq.run_together([sq.first_search("rise")], lambda values: {})


def test_table_order_walks_neighbours():
    order = sq.table_order(3, 3)
    assert len(set(order)) == 9 and order[0] == (0, 0)
    found = {}
    for point in order:
        assert found == {} or sq.neighbour(point, found) is not None
        found[point] = 0.0


# ------------------------------------------------------------------------------
# Probes of the stand-in flip-flop
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def prober(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    session = sq.Prober(FLOP, ch.corner("tt_025C_1v80"), STANDIN, folder)
    yield session
    session.close()


def test_prober_runs_with_the_kit_settings(prober):
    assert (prober.folder / ".spiceinit").read_text() == ch.KIT_MODE


def settled(prober):
    return [{key: value[0] for key, value in sq.clock_delays(prober, slew, sq.CONSTRAINT_LOAD_PF)[0].items()}
            for slew in sq.CONSTRAINT_SLEWS_NS]


def setup_probe(prober, reference, rise, fall, fine=False):
    schedule = sq.Schedule(FLOP)
    for value, edge in ((rise, 1), (fall, 0)):
        sq.constraint_window(schedule, "setup", edge, value, sq.ramp_ns(0.2), sq.ramp_ns(0.2), reference[1])
    return prober.verdicts(schedule, prober.run(schedule, fine))


def test_setup_passes_long_and_fails_short(prober):
    reference = settled(prober)
    assert setup_probe(prober, reference, 0.8, 0.8) == {"setup.rise": True, "setup.fall": True}
    assert setup_probe(prober, reference, -0.8, -0.8) == {"setup.rise": False, "setup.fall": False}
    assert setup_probe(prober, reference, 0.8, -0.8) == {"setup.rise": True, "setup.fall": False}


def test_neighbour_search_runs_eight_probes_and_reports_their_cost(prober):
    # One neighbour search of setup, rise and fall side by side, as a table runs it. The
    # cost is printed for doc/budget.rst and gates nothing, since limits are counts.
    reference = settled(prober)
    searches = [sq.neighbour_search("rise", 0.05), sq.neighbour_search("fall", 0.05)]

    def probe(values):
        rise, fall = (values.get(name, (0.5, False)) for name in ("rise", "fall"))
        verdict = setup_probe(prober, reference, rise[0], fall[0], rise[1] or fall[1])
        return {name: verdict[f"setup.{name}"] for name in values}

    start = prober.cpu_seconds()
    count = sq.run_together(searches, probe)
    cost = (prober.cpu_seconds() - start) / count
    print(f"probe cost {cost:.3f} s of CPU over {count} transients")
    assert count == 8
    assert cost > 0


def test_store_at_time_zero_sets_the_operating_point():
    schedule = sq.Schedule(FLOP)
    schedule.store(1, 0.02)
    assert schedule.waves["D"].points == [(0.0, 1)]
    assert schedule.hold["level"].points == [(0.0, 0)] and schedule.hold["gate"].points[0] == (0.0, 1)
    assert schedule.checks[0][:2] == ("stored", "Q") and schedule.checks[0][3] == 1


def test_later_store_moves_d_and_holds_the_slave():
    schedule = sq.Schedule(FLOP)
    schedule.store(1, 0.02)
    before = schedule.now
    schedule.store(0, 0.02)
    assert schedule.waves["D"].level == 0 and schedule.waves["D"].points[1][0] == pytest.approx(before)
    assert schedule.hold["level"].level == 1 and schedule.hold["gate"].level == 0
    assert [level for _, level in schedule.hold["gate"].points] == [1, 1, 0, 0, 1, 1, 0]


def test_stored_values_hold_on_the_standin(prober):
    for value in (0, 1, 0):
        schedule = sq.Schedule(FLOP)
        schedule.store(value, 0.02)
        schedule.store(1 - value, 0.02)
        assert prober.verdicts(schedule, prober.run(schedule, probe=True)) == {}


def test_slave_node_that_is_missing_fails_the_run(tmp_path):
    flop = sq.Flop("dffr_standin", FLOP.ports, slave="nonode")
    session = sq.Prober(flop, ch.corner("tt_025C_1v80"), STANDIN, tmp_path)
    try:
        schedule = sq.Schedule(flop)
        schedule.store(1, 0.02)
        schedule.store(0, 0.02)
        with pytest.raises(ch.CharacteriseError):
            session.verdicts(schedule, session.run(schedule, probe=True))
    finally:
        session.close()


def test_probe_ends_after_its_last_check():
    schedule = sq.Schedule(FLOP)
    sq.constraint_window(schedule, "setup", 1, 0.1, 0.02, 0.02, {("Q", "rise"): 0.2, ("QN", "fall"): 0.25})
    assert schedule.last_check() < schedule.stop()
    assert schedule.last_check() == pytest.approx(max(check[2] for check in schedule.checks) + sq.MARGIN_NS)


def test_fine_spans_cover_each_deciding_edge():
    schedule = sq.Schedule(FLOP)
    settled = {("Q", "rise"): 0.2, ("QN", "fall"): 0.25}
    sq.constraint_window(schedule, "setup", 1, 0.1, sq.ramp_ns(1.5), sq.ramp_ns(0.01), settled)
    data, clock, *checks = schedule.critical
    reach = sq.FINE_SHARE * sq.ramp_ns(1.5) + sq.FINE_REACH_NS
    assert data[1] - data[0] == pytest.approx(2 * reach)
    assert clock[0] - data[0] == pytest.approx(0.1 + reach - sq.FINE_SHARE * sq.ramp_ns(0.01) - sq.FINE_REACH_NS)
    assert len(checks) == 2


@pytest.mark.parametrize("slew, slow", [(0.2, False), (1.5, True)])
def test_probe_with_a_slow_ramp_takes_the_short_step(slew, slow):
    schedule = sq.Schedule(FLOP)
    sq.constraint_window(schedule, "hold", 1, 0.1, sq.ramp_ns(slew), sq.ramp_ns(0.01), {("Q", "fall"): 0.2, ("QN", "rise"): 0.25})
    assert (schedule.longest >= sq.SLOW_RAMP_NS) == slow
    assert sq.ramp_ns(sq.CONSTRAINT_SLEWS_NS[1]) < sq.SLOW_RAMP_NS <= sq.ramp_ns(sq.CONSTRAINT_SLEWS_NS[2])


def test_fine_source_merges_overlapping_spans():
    text = sq.fine_source([(1.0, 1.01), (1.004, 1.006), (1.008, 1.02)], 3.0)
    times = [float(value) for value in text.split("= [")[1].split("]")[0].split()[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    steps = [later - earlier for earlier, later in zip(times[1:-1], times[2:-1])]
    assert max(steps) <= sq.FINE_STEP_NS * 1e-9 * 1.0001


def test_missing_measurement_fails_the_run(prober):
    schedule = sq.Schedule(FLOP)
    schedule.capture(1, 0.02, 0.02)
    schedule.measures = [("never", "TRIG v(q) VAL=0.9 RISE=5 TARG v(qn) VAL=0.9 RISE=5")]
    with pytest.raises(ch.CharacteriseError):
        prober.run(schedule)


def test_garbled_measurement_fails(prober):
    with pytest.raises(ch.CharacteriseError, match="garbled"):
        ch.parse("p1.0 = 1.2.3\n", ["p1.0"])


def test_neighbour_carries_the_plane_of_three_searched_points():
    found = {(0, 0): 0.010, (0, 1): -0.037, (0, 2): -0.108, (1, 2): -0.035}
    assert sq.neighbour((1, 1), found) == pytest.approx(-0.035 - 0.037 + 0.108)
    assert sq.neighbour((1, 2), {(0, 2): -0.108}) == -0.108
    assert sq.neighbour((0, 0), {}) is None


# ------------------------------------------------------------------------------
# Liberty and Verilog of the stand-in
# ------------------------------------------------------------------------------

RESULT = CASES / "dffr_standin_tt.json"


def standin_library(tmp_path, result=None):
    """The stand-in's Liberty, with INV_X1 from the committed typical library for the specify load."""
    import re

    result = result or json.loads(RESULT.read_text())
    lines = liberty.header(result["corner"], result["vdd"], result["temperature"], result["slews_ns"],
                           result["loads_pf"], result["constraint_slews_ns"])
    lines.append("")
    liberty.flop_cell(lines, result, 20.0)
    typical = (Path(__file__).parents[1] / "lib" / "ignis__tt_025C_1v80.lib").read_text()
    inverter = re.search(r"^  cell \(INV_X1\) \{.*?^  \}\n", typical, re.M | re.S).group(0)
    path = tmp_path / "standin.lib"
    path.write_text("\n".join(lines) + "\n\n" + inverter + "}\n")
    return path


def test_liberty_holds_the_ff_group_and_every_check(tmp_path):
    from ignis import libread

    library = libread.Library(standin_library(tmp_path))
    cell = library.cell("dffr_standin")
    [state] = cell.all("ff")
    assert (state.get("next_state"), state.get("clocked_on"), state.get("clear")) == ("D", "CLK", "!RESET_B")
    kinds = {(pin.name, timing.get("timing_type"), timing.get("related_pin"))
             for pin in cell.all("pin") for timing in pin.all("timing")}
    assert kinds == {("D", "setup_rising", "CLK"), ("D", "hold_rising", "CLK"),
                     ("RESET_B", "recovery_rising", "CLK"), ("RESET_B", "removal_rising", "CLK"),
                     ("CLK", "min_pulse_width", "CLK"), ("RESET_B", "min_pulse_width", "RESET_B"),
                     ("Q", "rising_edge", "CLK"), ("QN", "rising_edge", "CLK"),
                     ("Q", "clear", "RESET_B"), ("QN", "clear", "RESET_B")}
    setup = library.pin("dffr_standin", "D").all("timing")[0].all("rise_constraint")[0]
    first, second, rows = library.constraint(setup)
    assert len(first) == len(second) == 3 and all(len(row) == 3 for row in rows)


def test_liberty_constraint_rows_run_by_clock_slew(tmp_path):
    from ignis import libread

    result = json.loads(RESULT.read_text())
    library = libread.Library(standin_library(tmp_path, result))
    setup = library.pin("dffr_standin", "D").all("timing")[0].all("rise_constraint")[0]
    _, _, rows = library.constraint(setup)
    # JSON rows are by data slew; Liberty's index_1 is the clock's.
    assert rows[2][0] == pytest.approx(result["constraints"]["setup"]["rise"][0][2], abs=1e-6)


def test_verilog_specify_takes_each_value_from_liberty(tmp_path):
    from ignis import libread, verilog

    result = json.loads(RESULT.read_text())
    text = verilog.flop_module("dffr_standin", libread.Library(standin_library(tmp_path, result)))
    setup = max(result["constraints"]["setup"][edge][0][0] for edge in ("rise", "fall"))
    hold = max(result["constraints"]["hold"][edge][0][0] for edge in ("rise", "fall"))
    assert f"$setuphold(posedge CLK, D, {verilog._ns(setup * 1e-9)}, {verilog._ns(hold * 1e-9)}, notifier);" in text
    assert f"$width(posedge CLK, {verilog._ns(result['widths']['clock_high'][0] * 1e-9)}, 0, notifier);" in text
    assert f"$width(negedge RESET_B, {verilog._ns(result['widths']['reset_low'][0] * 1e-9)}, 0, notifier);" in text
    assert "(posedge CLK => (Q : D))" in text and "(negedge RESET_B => (QN : RESET_B))" in text


def test_verilog_of_a_flop_without_hold_fails(tmp_path):
    from ignis import libread, verilog

    path = standin_library(tmp_path)
    text = path.read_text().replace("timing_type : hold_rising;", "timing_type : hold_falling;")
    path.write_text(text)
    with pytest.raises(verilog.ModelError, match="no hold_rising"):
        verilog.flop_module("dffr_standin", libread.Library(path))


def test_tabled_setup_passes_and_fails_just_short(prober):
    result = json.loads(RESULT.read_text())
    reference = settled(prober)
    rise, fall = (result["constraints"]["setup"][edge][1][1] for edge in ("rise", "fall"))
    assert setup_probe(prober, reference, rise, fall, fine=True) == {"setup.rise": True, "setup.fall": True}
    short = setup_probe(prober, reference, rise - 0.0005, fall - 0.0005, fine=True)
    assert short == {"setup.rise": False, "setup.fall": False}


def width_probe(prober, name, width, ramp):
    schedule = sq.Schedule(FLOP)
    for edge in sq.PULSES[name][2]:
        sq.pulse_window(schedule, name, edge, width, ramp)
    return set(prober.verdicts(schedule, prober.run(schedule, fine=True, probe=True)).values())


@pytest.mark.parametrize("name", sorted(sq.PULSES))
def test_tabled_width_passes_and_fails_just_short(prober, name):
    # At 0.01 ns the stand-in's widths lie above the ramp; at the slower slews a pulse as wide as its ramp passes.
    width = json.loads(RESULT.read_text())["widths"][name][0]
    ramp = sq.ramp_ns(sq.CONSTRAINT_SLEWS_NS[0])
    assert width > ramp + 0.01
    assert width_probe(prober, name, width, ramp) == {True}
    assert False in width_probe(prober, name, width - 0.0005, ramp)


# ------------------------------------------------------------------------------
# Leakage and internal energy
# ------------------------------------------------------------------------------

def second_simulation(tmp_path, netlist_lines, control):
    """Values echoed by a batch ngspice run of the stand-in, with no keeper and no prober."""
    import os
    import subprocess

    models = Path(os.environ["PDK_ROOT"]) / ch.MODELS
    deck = [f"* stand-in second simulation", f'.lib "{models}" tt', f'.include "{STANDIN.resolve()}"', ".temp 25",
            ".option klu reltol=1e-3 chgtol=1e-16 abstol=1.8e-9", "Vpower VPWR 0 1.8", "Vground VGND 0 0",
            "Xcell D CLK RESET_B Q QN VPWR VGND dffr_standin", *netlist_lines,
            ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    (tmp_path / "second.sp").write_text("\n".join(deck))
    text = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {}
    for line in text.splitlines():
        if line.startswith("second."):
            name, value = line.split("=")
            values[name.strip()[len("second."):]] = float(value)
    return values


def test_leakage_states_cover_q_and_the_inputs():
    states = sq.leakage_states(FLOP)
    assert len(states) == 12 and len({sq.state_key(FLOP, s) for s in states}) == 12
    assert all(state["Q"] == 0 for state in states if state["RESET_B"] == 0)


def test_operating_point_leakage_matches_a_nodeset_simulation(prober, tmp_path):
    # CLK high with Q high keeps both latches; the reset state needs no keeper.
    kept = {"D": 0, "CLK": 1, "RESET_B": 1, "Q": 1}
    reset = {"D": 1, "CLK": 0, "RESET_B": 0, "Q": 0}
    flipped = dict(kept, Q=0)
    found = {sq.state_key(FLOP, s): prober.leakage(s) for s in (kept, reset, flipped)}
    values = second_simulation(tmp_path, [
        "Vd D 0 0", "Vclk CLK 0 1.8", "Vreset RESET_B 0 1.8",
        ".nodeset v(xcell.s1)=0 v(xcell.m1)=1.8 v(Q)=1.8 v(QN)=0"], [
        "op", "let leak = -1.8*i(vpower)", "let q = v(q)", 'echo "second.kept = $&leak"', 'echo "second.q = $&q"',
        "alter vd dc = 1.8", "alter vclk dc = 0", "alter vreset dc = 0",
        "op", "let leak = -1.8*i(vpower)", 'echo "second.reset = $&leak"'])
    assert values["q"] > 1.7
    assert found["0111"] == pytest.approx(values["kept"], rel=0.02)
    assert found["1000"] == pytest.approx(values["reset"], rel=0.02)
    # The state with Q low differs by more than the margin, so a swapped Q would fail.
    assert abs(found["0110"] / values["kept"] - 1) > 0.1


def test_keeper_that_fights_the_cell_fails(tmp_path):
    # m1 follows D while CLK is low, so keeping it as the slave with D against Q is a fight.
    flop = sq.Flop("dffr_standin", FLOP.ports, slave="m1", master="s1")
    session = sq.Prober(flop, ch.corner("tt_025C_1v80"), STANDIN, tmp_path)
    try:
        with pytest.raises(ch.CharacteriseError, match="fought its keeper|was at"):
            session.leakage({"D": 1, "CLK": 0, "RESET_B": 1, "Q": 1})
    finally:
        session.close()


def test_clock_energy_shares_each_window_between_q_and_qn():
    supplied = {"rise": (40e-15, 2e-9), "fall": (30e-15, 3e-9)}
    leakage = {"1111": 2e-9, "0110": 1e-9}
    found = sq.clock_energy(FLOP, 1.8, supplied, leakage, 0.004)
    rise = (40e-15 - 2e-9 * 2e-9 - 0.004e-12 * 1.8 ** 2) / 2 * 1e12
    fall = (30e-15 - 1e-9 * 3e-9 - 0.004e-12 * 1.8 ** 2) / 2 * 1e12
    assert found[("Q", "rise")] == pytest.approx(rise) and found[("QN", "fall")] == pytest.approx(rise)
    assert found[("Q", "fall")] == pytest.approx(fall) and found[("QN", "rise")] == pytest.approx(fall)


def test_clock_energy_without_a_window_fails():
    with pytest.raises(ch.CharacteriseError, match="not the rise and the fall"):
        sq.clock_energy(FLOP, 1.8, {"rise": (40e-15, 2e-9)}, {"1111": 0.0}, 0.004)


def test_energies_match_a_second_simulation(prober, tmp_path):
    # One slew and load of the tables, against plain sources with Q cleared by a reset pulse.
    slew, load = 0.2, sq.CONSTRAINT_LOAD_PF
    ramp = sq.ramp_ns(slew)
    leakage = sq.leakage_table(prober)
    pins = sq.pin_energy(prober, slew, leakage)
    supplied = {}
    sq.clock_delays(prober, slew, load, supplied=supplied)
    clock = sq.clock_energy(FLOP, 1.8, supplied, leakage, load)

    fast, settle = 0.02, sq.SETTLE_NS
    edges = {"CLK": [(3, ramp, 1), (6, ramp, 0), (17, ramp, 1), (20, ramp, 0), (23, ramp, 1), (26, ramp, 0)],
             "D": [(9, ramp, 1), (12, ramp, 0), (15, fast, 1), (29, ramp, 0), (32, ramp, 1), (39, fast, 0)],
             "RESET_B": [(0.5, fast, 0), (1, fast, 1), (35, fast, 0), (37, fast, 1), (41, ramp, 0), (44, ramp, 1)]}
    sources = []
    for pin, moves in edges.items():
        level = 1 if pin == "RESET_B" else 0
        points = ["0 %g" % (1.8 * level)]
        for start, length, new in moves:
            points += [f"{start}n {1.8 * level:g}", f"{start + length:.6g}n {1.8 * new:g}"]
            level = new
        sources.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    sources += [f"Cq Q 0 {load}p", f"Cqn QN 0 {load}p"]
    windows = {"clk_rise": (3, 23), "clk_fall": (6, 26), "d_rise": (9, 32), "d_fall": (12, 29),
               "reset_fall": (41,), "reset_rise": (44,), "clk_q": (17,)}
    control = ["tran 5p 48n 0 5p"]
    for name, starts in windows.items():
        long = settle + sq.SETTLE_NS_PER_PF * load if name == "clk_q" else settle
        for index, start in enumerate(starts):
            control += [f"meas tran w{name}{index} INTEG i(vpower) FROM={start}n TO={start + ramp + long:.6g}n",
                        f'let e = -1.8e12*w{name}{index}', f'echo "second.{name}.{index} = $&e"']
    values = second_simulation(tmp_path, sources, control)

    def mean(name):
        found = [value for key, value in values.items() if key.startswith(name + ".")]
        assert len(found) == len(windows[name])
        return sum(found) / len(found)

    for pin, edge, name in (("CLK", "rise", "clk_rise"), ("CLK", "fall", "clk_fall"), ("D", "rise", "d_rise"),
                            ("D", "fall", "d_fall")):
        assert pins[pin][edge] == pytest.approx(mean(name), rel=0.03, abs=2e-4), (pin, edge)
    for edge, name in (("rise", "reset_rise"), ("fall", "reset_fall")):
        assert pins["RESET_B"][edge] == pytest.approx(mean(name), abs=5e-4), edge
    # CLK's rise and fall differ by more than the margin, so a swapped edge would fail.
    assert abs(pins["CLK"]["rise"] / pins["CLK"]["fall"] - 1) > 0.1
    shared = (mean("clk_q") - load * 1.8 ** 2) / 2
    assert clock[("Q", "rise")] == pytest.approx(shared, rel=0.03)
    assert clock[("QN", "fall")] == clock[("Q", "rise")]


def test_liberty_without_flop_leakage_fails(tmp_path):
    result = json.loads(RESULT.read_text())
    del result["leakage_nw"][3]["value"]
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        standin_library(tmp_path, result)


def test_liberty_with_a_short_energy_row_fails(tmp_path):
    result = json.loads(RESULT.read_text())
    result["pin_energy_pj"]["D"]["fall"].pop()
    with pytest.raises(liberty.LibertyError, match="no fall energy of D"):
        standin_library(tmp_path, result)


def test_liberty_holds_flop_leakage_and_energy(tmp_path):
    from ignis import libread

    result = json.loads(RESULT.read_text())
    library = libread.Library(standin_library(tmp_path, result))
    cell = library.cell("dffr_standin")
    states = {group.get("when"): library.number(group, "value") for group in cell.all("leakage_power")}
    assert len(states) == 12
    first = result["leakage_nw"][0]
    assert states["!D&!CLK&!RESET_B&!Q"] == pytest.approx(first["value"], rel=1e-5) and first["state"]["RESET_B"] == 0
    assert library.number(cell, "cell_leakage_power") == pytest.approx(
        sum(entry["value"] for entry in result["leakage_nw"]) / 12, rel=1e-5)
    [power] = library.pin("dffr_standin", "Q").all("internal_power")
    assert power.get("related_pin") == "CLK"
    assert (library.pin("dffr_standin", "CLK").all("internal_power")[0].all("fall_power")[0] is not None)
