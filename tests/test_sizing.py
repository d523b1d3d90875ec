# ------------------------------------------------------------------------------
# test_sizing.py    Width sweep reader and pick
# ------------------------------------------------------------------------------

import dataclasses
import math

import pytest

from ignis import cells, sizing
from ignis.sizing import Arc, Point, Result, SizingError

START = (0.65, 1.00, 0.65, 1.00, 0.65, 1.00, 0.65, 1.00)
VDD = 1.8
TT, SS = "tt_025C_1v80", "ss_n40C_1v60"


def result(widths, carry_ps, sum_ps, energy_fj, variant="nfet"):
    return Result(Point(0, variant, widths), carry_ps, "A->CO_fall@1", sum_ps, "A->S_rise@1", energy_fj)


def corners(*rows):
    """{corner: {key: Result}} from rows of (widths, (carry, sum, energy) at tt, the same at ss)."""
    table = {TT: {}, SS: {}}
    for widths, typical, slow in rows:
        table[TT][("nfet", widths)] = result(widths, *typical)
        table[SS][("nfet", widths)] = result(widths, *slow)
    return table


def log_lines(point, carry_s=200e-12, sum_s=300e-12):
    """The marked lines that a clean ngspice run prints for one point."""
    walk = sizing.sequence()
    values = {}
    for name in sizing.measures(point, VDD)[1]:
        if name == "charge":
            values[name] = -1e-13
        elif name.startswith("v"):
            k, output = name[1:].split("_")
            function = sizing.carry if output == "co" else sizing.total
            values[name] = VDD * function(walk[int(k)])
        elif name.endswith("_co"):
            values[name] = 100e-12 + carry_s
        elif name.endswith("_s"):
            values[name] = 100e-12 + sum_s
        else:
            values[name] = 100e-12
    return [f"{sizing.MARK} {point.index} {name} {value:.6E}" for name, value in values.items()]


# ------------------------------------------------------------------------------
# Worst arc
# ------------------------------------------------------------------------------

FAST = Arc("A", "CO", "fall", 3, 150e-12)
SLOW = Arc("CI", "CO", "rise", 7, 210e-12)
SUM = Arc("B", "S", "rise", 4, 400e-12)


@pytest.mark.parametrize("found", [[FAST, SLOW, SUM], [SUM, SLOW, FAST]])
def test_worst_carry_arc_in_either_order(found):
    assert sizing.worst(found, "CO") == SLOW
    assert sizing.worst(found, "S") == SUM


def test_no_arc_to_an_output_fails():
    with pytest.raises(SizingError, match="no arc reaches CO"):
        sizing.worst([SUM], "CO")


# ------------------------------------------------------------------------------
# Pick over corners
# ------------------------------------------------------------------------------

QUICK = (0.42, 1.415, 0.42, 0.70, 0.65, 0.70, 0.65, 1.00)
QUICKER = (0.55, 1.415, 0.42, 0.70, 0.65, 0.70, 0.65, 1.00)


@pytest.mark.parametrize("order", [(QUICK, QUICKER), (QUICKER, QUICK)])
def test_pick_takes_least_carry_in_either_order(order):
    figures = {QUICK: ((170, 260, 30), (270, 410, 21)), QUICKER: ((160, 260, 30), (260, 410, 21))}
    rows = [(START, (180, 260, 30), (290, 410, 21))] + [(w, *figures[w]) for w in order]
    assert sizing.pick(corners(*rows), ("nfet", START)) == ("nfet", QUICKER)


def test_pick_scores_the_worse_corner():
    # QUICK gains most at tt but loses at ss, so QUICKER wins on its worse corner
    rows = [(START, (180, 260, 30), (290, 410, 21)),
            (QUICK, (150, 260, 30), (295, 410, 21)),
            (QUICKER, (170, 260, 30), (280, 410, 21))]
    assert sizing.pick(corners(*rows), ("nfet", START)) == ("nfet", QUICKER)


@pytest.mark.parametrize("sum_ss, chosen", [(410 * 1.09, QUICKER), (410 * 1.11, QUICK)])
def test_pick_bars_a_sum_delay_past_the_limit(sum_ss, chosen):
    rows = [(START, (180, 260, 30), (290, 410, 21)),
            (QUICK, (170, 260, 30), (270, 410, 21)),
            (QUICKER, (160, 260, 30), (250, sum_ss, 21))]
    assert sizing.pick(corners(*rows), ("nfet", START)) == ("nfet", chosen)


@pytest.mark.parametrize("quicker_ss, chosen", [(259, QUICK), (257, QUICKER)])
def test_pick_counts_near_carry_as_equal_and_takes_less_energy(quicker_ss, chosen):
    rows = [(START, (180, 260, 30), (290, 410, 21)),
            (QUICK, (160, 260, 28), (260, 410, 20)),
            (QUICKER, (159, 260, 33), (quicker_ss, 410, 23))]
    assert sizing.pick(corners(*rows), ("nfet", START)) == ("nfet", chosen)


def test_pick_passes_over_a_faster_lvt_point():
    table = corners((START, (180, 260, 30), (290, 410, 21)), (QUICK, (170, 260, 30), (270, 410, 21)))
    for corner, lvt in ((TT, (150, 250, 29)), (SS, (240, 400, 20))):
        table[corner][("lvt", QUICKER)] = result(QUICKER, *lvt, variant="lvt")
    assert sizing.pick(table, ("nfet", START)) == ("nfet", QUICK)
    assert sizing.pick(table, ("nfet", START), ("lvt",)) == ("lvt", QUICKER)


def test_pick_without_the_start_fails():
    rows = [(QUICK, (170, 260, 30), (270, 410, 21))]
    with pytest.raises(SizingError, match="starting sizes were not run"):
        sizing.pick(corners(*rows), ("nfet", START))


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def test_clean_log_gives_the_delays():
    point = Point(0, "nfet", START)
    values = sizing.parse("\n".join(["Circuit: bench"] + log_lines(point)), [point], VDD)
    (made,) = sizing.summarise([point], values, VDD)
    assert made.carry_ps == pytest.approx(200)
    assert made.sum_ps == pytest.approx(300)
    assert made.energy_fj == pytest.approx(1e-13 * VDD / 56 * 1e15)


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.rsplit(" ", 1)[0] + " 1.2E-1O", "no number"),
    (lambda line: line.rsplit(" ", 1)[0], "is not '@ point name value'"),
    (lambda line: line.rsplit(" ", 1)[0] + " nan", "holds nan"),
    (lambda line: line.replace("@ 0 ", "@ 9 ", 1), "names point 9"),
])
def test_garbled_log_line_fails(garble, message):
    point = Point(0, "nfet", START)
    lines = log_lines(point)
    lines[5] = garble(lines[5])
    with pytest.raises(SizingError, match=message):
        sizing.parse("\n".join(lines), [point], VDD)


def test_missing_measure_fails():
    point = Point(0, "nfet", START)
    lines = log_lines(point)
    del lines[3]
    with pytest.raises(SizingError, match="printed no"):
        sizing.parse("\n".join(lines), [point], VDD)


@pytest.mark.parametrize("level, fails", [(0.89, True), (0.91, False)])
def test_output_off_its_rail_fails(level, fails):
    # CO is high in vector 2
    point = Point(0, "nfet", START)
    lines = [line if " v2_co " not in line else line.rsplit(" ", 1)[0] + f" {level * VDD}"
             for line in log_lines(point)]
    values = sizing.parse("\n".join(lines), [point], VDD)
    if fails:
        with pytest.raises(SizingError, match="vector 2: CO reads 0.89 VDD, high was expected"):
            sizing.summarise([point], values, VDD)
    else:
        sizing.summarise([point], values, VDD)


# ------------------------------------------------------------------------------
# Grid and results
# ------------------------------------------------------------------------------

def test_sequence_holds_every_ordered_pair_once():
    walk = sizing.sequence()
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == len(set(pairs)) == 56


@pytest.mark.parametrize("widths, fails", [
    ((0.415,) + START[1:], True),
    ((0.42,) + START[1:], False),
    ((0.815,) + START[1:], True),
    (START[:1] + (1.42,) + START[2:], True),
    (START[:1] + (1.415,) + START[2:], False),
])
def test_widths_outside_the_bands_fail(widths, fails):
    made = [Point(0, "nfet", widths)]
    if fails:
        with pytest.raises(SizingError, match="lies outside"):
            sizing.check_bands(made, {"n": 0.81, "p": 1.415})
    else:
        sizing.check_bands(made, {"n": 0.81, "p": 1.415})


def test_missing_results_fail(tmp_path):
    with pytest.raises(SizingError, match="run the sweep"):
        sizing.read_results(tmp_path / "results.tsv")


def test_results_read_back(tmp_path):
    path = tmp_path / "results.tsv"
    written = [result(START, 177.6, 262.0, 30.13), result(QUICK, 160.0, 250.0, 29.0, "lvt")]
    sizing.write_results(path, written)
    read = sizing.read_results(path)
    assert [(r.point.variant, r.point.widths, r.carry_ps) for r in read] == \
        [("nfet", START, 177.6), ("lvt", QUICK, 160.0)]


@pytest.mark.parametrize("sequence_ps, alone_ps, close", [(104.9, 100.0, True), (95.1, 100.0, True),
                                                           (105.1, 100.0, False), (94.9, 100.0, False)])
def test_cross_check_tolerance_either_side(sequence_ps, alone_ps, close):
    assert sizing.agrees(sequence_ps, alone_ps) == close


def test_cross_check_without_a_delay_fails():
    with pytest.raises(sizing.SizingError, match="single-edge"):
        sizing.agrees(100.0, 0.0)


def test_worst_carry_delay_against_its_transition_alone(tmp_path):
    # The sweep's figure for the schematic's widths, checked by a second simulation of that one edge.
    slowest, alone = sizing.cross_check("tt_025C_1v80", tmp_path)
    assert (slowest.pin, slowest.edge) == (alone.pin, alone.edge)
    assert sizing.agrees(slowest.delay, alone.delay)


# ------------------------------------------------------------------------------
# FAH_X1 and FAHN_X1
# ------------------------------------------------------------------------------

HYBRID = sizing.HYBRID
FAH, FAHN = HYBRID.adders
HSTART = sizing.starting_widths(HYBRID)
SS_VDD = 1.6


def hybrid_widths(**moved):
    widths = dict(zip(HYBRID.groups, HSTART))
    widths.update(moved)
    return tuple(widths.values())


NARROW = hybrid_widths(fah_xnor2_n=0.55)
WIDE = hybrid_widths(fahn_restore2_p=1.0)


def hybrid_log(point, delays):
    """The marked lines of a clean pair run, with {prefix: (carry s, sum s)}."""
    walk = sizing.sequence()
    lines = []
    for name in sizing.measures(point, SS_VDD, study=HYBRID)[1]:
        adder = FAH if "_fah_" in name or name.startswith("fah_") else FAHN
        carry_s, sum_s = delays[adder.prefix]
        if name.endswith("charge"):
            value = -1e-13
        elif name.startswith("v"):
            k, net = int(name[1:].split("_")[0]), name.rsplit("_", 1)[1]
            function = sizing.carry_level if net == "co" else sizing.sum_level
            value = SS_VDD * function(adder, walk[k])
        elif name.endswith("_co"):
            value = 100e-12 + carry_s
        elif name.endswith("_s"):
            value = 100e-12 + sum_s
        else:
            value = 100e-12
        lines.append(f"{sizing.MARK} {point.index} {name} {value:.6E}")
    return lines


@pytest.mark.parametrize("delays, carry_arc, sum_arc", [
    ({"fah_": (170e-12, 1800e-12), "fahn_": (200e-12, 1700e-12)}, "FAHN_X1:", "FAH_X1:"),
    ({"fah_": (200e-12, 1700e-12), "fahn_": (170e-12, 1800e-12)}, "FAH_X1:", "FAHN_X1:"),
])
def test_pair_takes_the_slower_adder_in_either_order(delays, carry_arc, sum_arc):
    point = Point(0, "nfet", HSTART)
    values = sizing.parse("\n".join(hybrid_log(point, delays)), [point], SS_VDD, study=HYBRID)
    (made,) = sizing.summarise([point], values, SS_VDD, HYBRID)
    assert made.carry_ps == pytest.approx(200)
    assert made.sum_ps == pytest.approx(1800)
    assert made.carry_arc.startswith(carry_arc) and made.sum_arc.startswith(sum_arc)
    assert made.energy_fj == pytest.approx(1e-13 * SS_VDD / 56 * 1e15)
    assert dict(made.extra)["fah_carry_ps"] == pytest.approx(delays["fah_"][0] * 1e12)


@pytest.mark.parametrize("level, unsettled", [(0.11, True), (0.09, False)])
def test_pair_output_off_its_rail_is_recorded_unsettled(tmp_path, level, unsettled):
    # FAH_X1's CON is low in vector 2, where the majority is high
    point = Point(0, "nfet", HSTART)
    lines = [line if " v2_fah_co " not in line else line.rsplit(" ", 1)[0] + f" {level * SS_VDD}"
             for line in hybrid_log(point, {"fah_": (1e-10, 1e-9), "fahn_": (1e-10, 1e-9)})]
    values = sizing.parse("\n".join(lines), [point], SS_VDD, study=HYBRID)
    (made,) = sizing.summarise([point], values, SS_VDD, HYBRID)
    assert (made.carry_arc == "unsettled") == unsettled
    if unsettled:
        assert (made.carry_ps, made.sum_ps, made.sum_arc) == (math.inf, math.inf, "FAH_X1:CON@2")
        path = tmp_path / "results.tsv"
        sizing.write_results(path, [made], HYBRID)
        (read,) = sizing.read_results(path, HYBRID)
        assert read.sum_ps == math.inf and dict(read.extra)["fah_sum_ps"] == math.inf


def test_unsettled_row_with_a_delay_fails(tmp_path):
    made = Result(Point(0, "nfet", HSTART), 200.0, "unsettled", math.inf, "FAH_X1:S@4", 38.0,
                  tuple((name, 1.0) for name in HYBRID.extra))
    path = tmp_path / "results.tsv"
    sizing.write_results(path, [made], HYBRID)
    with pytest.raises(SizingError, match="unsettled point has delays"):
        sizing.read_results(path, HYBRID)


def test_unsettled_point_is_never_picked():
    table = {TT: {}, SS: {}}
    for widths, typical, slow in [(HSTART, (160, 900, 40), (210, 1840, 38)), (NARROW, (140, 900, 40), (190, 1840, 38))]:
        table[TT][("nfet", widths)] = result(widths, *typical)
        table[SS][("nfet", widths)] = result(widths, *slow)
    table[SS][("nfet", NARROW)] = Result(Point(1, "nfet", NARROW), math.inf, "unsettled", math.inf,
                                         "FAH_X1:S@4", 38)
    assert sizing.pick(table, ("nfet", HSTART), then="sum_ps") == ("nfet", HSTART)
    table[SS][("nfet", HSTART)] = table[SS][("nfet", NARROW)]
    with pytest.raises(SizingError, match="starting sizes did not settle"):
        sizing.pick(table, ("nfet", HSTART), then="sum_ps")


@pytest.mark.parametrize("order", [(NARROW, WIDE), (WIDE, NARROW)])
def test_pair_pick_takes_least_sum_among_near_carry_in_either_order(order):
    # Carry within 1% of each other, so the sum decides, even at more energy
    figures = {NARROW: ((150, 900, 40), (200, 1800, 38)), WIDE: ((150.5, 850, 41), (200.5, 1650, 39))}
    table = {TT: {}, SS: {}}
    for widths, typical, slow in [(HSTART, (160, 900, 40), (210, 1840, 38))] + [(w, *figures[w]) for w in order]:
        table[TT][("nfet", widths)] = result(widths, *typical)
        table[SS][("nfet", widths)] = result(widths, *slow)
    assert sizing.pick(table, ("nfet", HSTART), then="sum_ps") == ("nfet", WIDE)
    assert sizing.pick(table, ("nfet", HSTART)) == ("nfet", NARROW)


def test_pair_pick_keeps_to_the_allowed_points():
    table = {TT: {}, SS: {}}
    for widths, typical, slow in [(HSTART, (160, 900, 40), (210, 1840, 38)),
                                  (NARROW, (140, 900, 40), (190, 1840, 38)),
                                  (WIDE, (150, 900, 40), (200, 1840, 38))]:
        table[TT][("nfet", widths)] = result(widths, *typical)
        table[SS][("nfet", widths)] = result(widths, *slow)
    keep = {("nfet", HSTART), ("nfet", WIDE)}
    assert sizing.pick(table, ("nfet", HSTART), then="sum_ps", keep=keep) == ("nfet", WIDE)
    with pytest.raises(SizingError, match="points allowed"):
        sizing.pick(table, ("nfet", HSTART), then="sum_ps", keep=set())


def test_pick_by_an_unknown_figure_fails():
    table = corners((START, (180, 260, 30), (290, 410, 21)))
    with pytest.raises(SizingError, match="no pick by"):
        sizing.pick(table, ("nfet", START), then="area")


# ------------------------------------------------------------------------------
# Swing screen
# ------------------------------------------------------------------------------

def test_xnor_levels_follow_the_swing_bench_states():
    # The logic levels that the xnor_level bench lists for its Gray sequence
    listed = {(FAH, "xnor1"): "1 0 1 0 0 1 0 1", (FAH, "xnor2"): "1 0 1 0 1 0 1 0",
              (FAHN, "xnor1"): "1 0 1 0 0 1 0 1", (FAHN, "xnor2"): "0 1 0 1 0 1 0 1"}
    for (adder, node), levels in listed.items():
        assert [sizing.xnor_levels(adder, state)[node] for state in sizing.GRAY] == \
            [int(v) for v in levels.split()]


def swing_log(point, vdd, low=0.0, xnor=(0.93, 0.95), trip=0.70):
    """Marked lines of a clean swing run; low is the level of every low output, in VDD."""
    values = {}
    for name in sizing.swing_measures(point, vdd, HYBRID)[2]:
        if name.endswith("_trip"):
            values[name] = trip
        elif name.startswith("x"):
            values[name] = xnor[len(values) % 2]
        else:
            k, net = int(name[1:].split("_")[0]), name.rsplit("_", 1)[1]
            adder = FAH if "_fah_" in name else FAHN
            function = sizing.carry_level if net == "co" else sizing.sum_level
            values[name] = vdd if function(adder, sizing.GRAY[k]) else low * vdd
    return "\n".join(f"{sizing.MARK} {point.index} {name} {value:.6E}" for name, value in values.items())


@pytest.mark.parametrize("xnor", [(0.93, 0.95), (0.95, 0.93)])
def test_swing_figures_take_the_least_in_either_order(xnor):
    point = Point(0, "nfet", HSTART)
    names = lambda point: sizing.swing_measures(point, SS_VDD, HYBRID)[2]
    values = sizing.complete(sizing.marked(swing_log(point, SS_VDD, 0.1001, xnor), [point]), [point], names)
    (found,) = sizing.summarise_swing([point], values, SS_VDD, "ss_n40C_1v60", HYBRID)
    figures = dict(found.figures)
    assert found.margin == pytest.approx(89.99)
    assert figures["fah_xnor1_v"] == pytest.approx(0.93)
    assert figures["restore1_trip_v"] == pytest.approx(0.70)


def test_swing_log_without_a_trip_point_fails():
    point = Point(0, "nfet", HSTART)
    text = "\n".join(line for line in swing_log(point, SS_VDD).splitlines() if "fahn_restore2_trip" not in line)
    with pytest.raises(SizingError, match="printed no fahn_restore2_trip"):
        sizing.complete(sizing.marked(text, [point]), [point],
                        lambda point: sizing.swing_measures(point, SS_VDD, HYBRID)[2])


def write_sweep(folder, margins):
    """Results at both corners and a swing file for START, NARROW and WIDE; margins by widths."""
    figures = {HSTART: ((160, 900, 40), (210, 1840, 38)), NARROW: ((140, 900, 40), (190, 1840, 38)),
               WIDE: ((150, 900, 40), (200, 1840, 38))}
    made = {widths: Point(k, "nfet", widths) for k, widths in enumerate(figures)}
    for corner, index in ((TT, 0), (SS, 1)):
        rows = [sizing.Result(made[w], *(f[index][0], "FAH_X1:A->CON_rise@3", f[index][1],
                                          "FAH_X1:A->S_rise@4", f[index][2]),
                              tuple((name, 1.0) for name in HYBRID.extra)) for w, f in figures.items()]
        sizing.write_results(sizing.results_path(HYBRID, corner, folder), rows, HYBRID, "test rows")
    rows = []
    for widths, point in made.items():
        for condition in sizing.SWING_CONDITIONS:
            values = {name: 0.9 for name in sizing.swing_figures(HYBRID)}
            values.update({"fah_margin_pct": 99.9, "fahn_margin_pct": margins.get(widths, 99.9)})
            rows.append(sizing.Swing(point, condition, tuple(values.items())).row())
    sizing.write_table(sizing.swing_path(HYBRID, folder), sizing.swing_header(HYBRID), rows)


@pytest.mark.parametrize("margin, chosen", [(89.99, WIDE), (90.0, NARROW)])
def test_swing_limit_either_side(tmp_path, margin, chosen):
    write_sweep(tmp_path, {NARROW: margin})
    assert sizing.chosen(HYBRID, tmp_path)[0] == ("nfet", chosen)


@pytest.mark.parametrize("undrawn, chosen", [((("fah_xnor2_n", (0.55,)),), WIDE), ((("fah_xnor2_n", (0.65,)),), NARROW)])
def test_point_the_generator_cannot_draw_is_never_picked(tmp_path, undrawn, chosen):
    write_sweep(tmp_path, {})
    assert sizing.chosen(dataclasses.replace(HYBRID, undrawn=undrawn), tmp_path)[0] == ("nfet", chosen)


def test_missing_swing_file_fails(tmp_path):
    write_sweep(tmp_path, {})
    sizing.swing_path(HYBRID, tmp_path).unlink()
    with pytest.raises(SizingError, match="no results"):
        sizing.chosen(HYBRID, tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("99.90", "9g.90", 1), "not a number"),
    (lambda text: text.replace("99.90", "nan", 1), "a value is nan"),
    (lambda text: text.replace("sf_100C_1v60", "nokit_100C", 1), "no condition named nokit_100C"),
    (lambda text: "\n".join(line for line in text.splitlines() if "sf_100C_1v60" not in line), "lack a swing"),
    (lambda text: text.replace("\t0.900\n", "\n", 1), "columns"),
])
def test_garbled_swing_file_fails(tmp_path, garble, message):
    write_sweep(tmp_path, {})
    path = sizing.swing_path(HYBRID, tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.chosen(HYBRID, tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("\t38.00", "\t3B.00", 1), "not a number"),
    (lambda text: text.replace("carry_ps", "carry", 1), "header"),
    (lambda text: text + "7\tnfet\n", "columns"),
    (lambda text: "# test rows\n", "header"),
])
def test_garbled_pair_results_fail(tmp_path, garble, message):
    write_sweep(tmp_path, {})
    path = sizing.results_path(HYBRID, SS, tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.chosen(HYBRID, tmp_path)


def test_missing_pair_results_fail(tmp_path):
    write_sweep(tmp_path, {})
    sizing.results_path(HYBRID, TT, tmp_path).unlink()
    with pytest.raises(SizingError, match="run the sweep"):
        sizing.chosen(HYBRID, tmp_path)


# ------------------------------------------------------------------------------
# Groups of the pair
# ------------------------------------------------------------------------------

def test_pair_groups_cover_both_schematics():
    sizing.check_cells(list(sizing.read_cells(HYBRID).values()), HYBRID)


def test_pair_device_outside_the_groups_fails():
    fah, fahn = sizing.read_cells(HYBRID).values()
    fah.devices["MN13"] = fah.devices["MN1"]
    with pytest.raises(SizingError, match=r"FAH_X1: devices outside the groups \['MN13'\]"):
        sizing.check_cells([fah, fahn], HYBRID)


def test_pair_group_with_no_device_fails():
    fah, fahn = sizing.read_cells(HYBRID).values()
    del fahn.devices["MN12"]
    with pytest.raises(SizingError, match=r"grouped devices in none .*\['MN12'\]"):
        sizing.check_cells([fah, fahn], HYBRID)


def test_pair_members_of_one_group_at_two_widths_fail(monkeypatch):
    schematics = sizing.read_cells(HYBRID)
    schematics["fahn"].devices["MN10"].w = 0.55
    monkeypatch.setattr(sizing, "read_cells", lambda study: schematics)
    with pytest.raises(SizingError, match=r"fahn_xnor2_n: the schematics give widths \[0.55, 0.81\]"):
        sizing.schematic_widths(HYBRID)


@pytest.mark.parametrize("moved, fails", [
    ({"fah_xnor2_n": 0.815}, True),
    ({"fah_xnor2_n": 0.81}, False),
    ({"fahn_carry_p": 1.42}, True),
    ({"fahn_carry_p": 1.415}, False),
    ({"cin_p": 0.415}, True),
    ({"cin_p": 0.42}, False),
])
def test_pair_widths_outside_the_bands_fail(moved, fails):
    made = [Point(0, "nfet", hybrid_widths(**moved))]
    if fails:
        with pytest.raises(SizingError, match="lies outside"):
            sizing.check_bands(made, {"n": 0.81, "p": 1.415}, HYBRID)
    else:
        sizing.check_bands(made, {"n": 0.81, "p": 1.415}, HYBRID)


def test_pair_grid_keeps_to_the_bands():
    sizing.check_bands(sizing.points(study=HYBRID), sizing.bands_of(sizing.template.load()), HYBRID)


@pytest.mark.parametrize("variant", ["nfet", "lvt"])
def test_lvt_bench_keeps_to_the_carry_path(variant):
    # Every nfet_01v8_lvt of the bench's adders is on its cell's list of carry devices
    schematics = sizing.read_cells(HYBRID)
    strip = 0.3
    for name, schematic in schematics.items():
        lines = sizing.subcircuit(schematic, name, {g: g for g in HYBRID.groups}, variant == "lvt", strip, HYBRID)
        lvt = sorted(line.split()[0][1:] for line in lines if sizing.NFET_LVT in line)
        assert lvt == (sorted(cells.load(schematic.name).lvt) if variant == "lvt" else [])


@pytest.mark.parametrize("text", ["FAH_X1:A->CON_sideways@3", "FAH_X1:A->CON_rise@x", "A-CO_rise@3"])
def test_garbled_arc_name_fails(text):
    with pytest.raises(SizingError, match="cannot read the arc"):
        sizing.parse_label(text)


# ------------------------------------------------------------------------------
# Committed sweep
# ------------------------------------------------------------------------------

def test_committed_sweep_picks_the_schematic_widths():
    key, _, _ = sizing.chosen(HYBRID)
    assert key == ("nfet", sizing.schematic_widths(HYBRID))


def test_recorded_carry_delay_against_its_transition_alone(tmp_path):
    # The committed figure of the schematics' widths, checked by a second simulation of that one edge.
    recorded, alone = sizing.recorded_check(TT, tmp_path, HYBRID, "carry")
    assert sizing.agrees(recorded, alone)
