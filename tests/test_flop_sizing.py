# ------------------------------------------------------------------------------
# test_flop_sizing.py    DFFR_X1 clock-to-Q and setup sweep
# ------------------------------------------------------------------------------

import os

import pytest

from ignis import cdl
from ignis import characterise as ch
from ignis import flop_sizing as fs
from ignis.flop_sizing import Figures, Point, SweepError

TT, SS = fs.CORNERS
VDD = 1.8
needs_models = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

SMALL, LARGE = Point(0, (0, 0, 0, 0)), Point(1, (1, 2, 2, 1))
AREAS = {0: fs.total_width(SMALL), 1: fs.total_width(LARGE)}


def test_total_is_the_worse_output_plus_setup():
    assert Figures(cq=300.0, cqn=350.0, setup=20.0).total == 370.0
    assert Figures(cq=360.0, cqn=350.0, setup=20.0).total == 380.0


def test_the_greater_corner_ratio_binds_in_either_order():
    # Point 1 is 4% slow at tt and point 0 is 6% slow at ss, so point 1 is taken.
    found = {TT: {0: Figures(200.0, 250.0, 10.0), 1: Figures(200.0, 260.4, 10.0)},
             SS: {0: Figures(300.0, 425.2, 20.0), 1: Figures(300.0, 400.0, 20.0)}}
    assert fs.scores(found) == pytest.approx({0: 1.06, 1: 1.04})
    assert fs.pick(found, AREAS) == 1
    swapped = {SS: {1: Figures(300.0, 425.2, 20.0), 0: Figures(300.0, 400.0, 20.0)},
               TT: {1: Figures(200.0, 250.0, 10.0), 0: Figures(200.0, 260.4, 10.0)}}
    assert fs.pick(swapped, AREAS) == 0


def test_setup_counts_as_much_as_delay_in_either_order():
    quick_capture = {TT: {0: Figures(250.0, 250.0, 10.0), 1: Figures(240.0, 240.0, 30.0)},
                     SS: {0: Figures(400.0, 400.0, 10.0), 1: Figures(390.0, 390.0, 30.0)}}
    assert fs.pick(quick_capture, AREAS) == 0
    quick_output = {TT: {0: Figures(240.0, 240.0, 30.0), 1: Figures(250.0, 250.0, 10.0)},
                    SS: {0: Figures(390.0, 390.0, 30.0), 1: Figures(400.0, 400.0, 10.0)}}
    assert fs.pick(quick_output, AREAS) == 1


def test_a_tie_goes_to_the_smaller_devices():
    found = {TT: {1: Figures(200.0, 200.0, 10.0), 0: Figures(200.0, 200.8, 10.0)},
             SS: {1: Figures(300.0, 300.0, 10.0), 0: Figures(300.0, 300.0, 10.0)}}
    assert fs.pick(found, AREAS) == 0
    found[TT][0] = Figures(200.0, 202.0, 10.0)
    assert fs.pick(found, AREAS) == 1


def test_corners_with_other_points_fail():
    with pytest.raises(SweepError, match="differ"):
        fs.scores({TT: {0: Figures(1.0, 1.0, 1.0), 1: Figures(1.0, 1.0, 1.0)}, SS: {0: Figures(1.0, 1.0, 1.0)}})


def test_nothing_to_pick_fails():
    with pytest.raises(SweepError, match="no corner"):
        fs.scores({})
    with pytest.raises(SweepError, match="no point"):
        fs.scores({TT: {}, SS: {}})


def test_every_point_sets_each_group_within_the_bands():
    sweep = fs.points()
    assert len(sweep) == 36 and len({point.levels for point in sweep}) == 36
    for point in sweep:
        for device, width in point.widths().items():
            assert 0.42 <= width <= (0.81 if device.startswith("MN") else 1.415)


# ------------------------------------------------------------------------------
# Session output
# ------------------------------------------------------------------------------

def output(**changed):
    values = {"qr.delay": "2.9E-10", "qr.end": "1.8", "qnr.delay": "3.1E-10", "qnr.end": "1E-6",
              "qf.delay": "3.3E-10", "qf.end": "2E-6", "qnf.delay": "3.9E-10", "qnf.end": "1.79999",
              "short_r": "0", "short_f": "0", "setup_r": "1.6E-11", "setup_f": "2.4E-11"}
    values.update(changed)
    return "".join(f"0.{name} = {value}\n" for name, value in values.items() if value is not None)


def test_figures_take_the_worse_edges_in_ps():
    assert fs.figures(output(), SMALL, VDD) == Figures(pytest.approx(330.0), pytest.approx(390.0), pytest.approx(24.0))
    swapped = output(**{"qr.delay": "3.3E-10", "qf.delay": "2.9E-10", "setup_r": "2.4E-11", "setup_f": "1.6E-11"})
    assert fs.figures(swapped, SMALL, VDD) == Figures(pytest.approx(330.0), pytest.approx(390.0), pytest.approx(24.0))


@pytest.mark.parametrize("changed, message", [
    ({"qnf.delay": None}, "missing"),
    ({"setup_f": None}, "missing"),
    ({"qr.delay": "failed"}, "garbled"),
    ({"setup_r": "nan"}, "not a number"),
    ({"qr.end": "1.5"}, "no capture"),
    ({"qf.end": "0.2"}, "no capture"),
    ({"short_r": "1"}, "outside the bracket"),
    ({"short_f": "1"}, "outside the bracket"),
    ({"setup_r": "-1E-10"}, "outside the bracket"),
    ({"qnr.delay": "-2E-12"}, "not positive"),
])
def test_a_missing_garbled_or_missed_figure_fails(changed, message):
    with pytest.raises(SweepError, match=message):
        fs.figures(output(**changed), SMALL, VDD)


def function_output(**changed):
    levels = {}
    for n, (_, q) in enumerate(fs.FUNCTION_CHECKS):
        levels[f"q.{n}"], levels[f"qn.{n}"] = str(q * VDD), str((1 - q) * VDD)
    levels.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in levels.items() if value is not None)


def test_function_levels_at_their_rails_pass():
    assert fs.function_faults(function_output(), VDD) == []


def test_a_wrong_function_level_is_named():
    faults = fs.function_faults(function_output(**{"q.4": "0.3"}), VDD)
    assert faults == [f"Q at {fs.FUNCTION_CHECKS[4][0]:g} ns is 0.3 V, not 0 V"]


@pytest.mark.parametrize("changed, message", [({"qn.2": None}, "missing"), ({"q.0": "x"}, "garbled")])
def test_a_missing_or_garbled_function_level_fails(changed, message):
    with pytest.raises(SweepError, match=message):
        fs.function_faults(function_output(**changed), VDD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture
def models(tmp_path, monkeypatch):
    path = tmp_path / ch.MODELS
    path.parent.mkdir(parents=True)
    path.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_deck_sets_the_point_and_bisects_both_captures(models):
    deck = fs.deck(TT, LARGE)
    assert "set num_threads=1" in deck and f"{ch.MODELS}\" tt" in deck
    assert "XMN3 M CLKN D VGND sky130_fd_pr__nfet_01v8 w=0.81" in deck
    assert "XMP13 Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415" in deck
    assert "XMN1 CLKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65" in deck
    assert deck.count("Xflop") == 2 and deck.count("Xload") == 4 * fs.LOADS
    assert deck.count("alter @vdr[pwl]") == fs.STEPS + 1 and deck.count("alter @vdf[pwl]") == fs.STEPS + 1
    assert "1.short_r" in deck and "1.setup_f" in deck


def test_deck_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SweepError, match="no models"):
        fs.deck(TT, SMALL)


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

SWEEP = [SMALL, LARGE]
FOUND = {TT: {0: Figures(300.0, 350.0, 20.0), 1: Figures(250.0, 280.0, 25.0)},
         SS: {0: Figures(500.0, 560.0, 40.0), 1: Figures(420.0, 450.0, 45.0)}}


def test_results_read_back(tmp_path):
    path = tmp_path / "DFFR_X1.tsv"
    assert fs.write_results(path, SWEEP, FOUND, "commit 0000000, nokit, 2 of 8 cores") == 1
    run, chosen, sweep, found = fs.read_results(path)
    assert run == "commit 0000000, nokit, 2 of 8 cores" and chosen == 1
    assert sweep == SWEEP and found == FOUND


def test_missing_results_fail(tmp_path):
    with pytest.raises(SweepError, match="no sweep results"):
        fs.read_results(tmp_path / "DFFR_X1.tsv")


@pytest.mark.parametrize("old, new, message", [
    ("\t280.0\t", "\tfast\t", "cannot read"),
    ("1\t1\t2\t2\t1", "1\t1\t3\t2\t1", "cannot read"),
    ("# chosen: 1", "# chosen: 0", "not the one the table gives"),
    ("# chosen: 1", "# chosen: 7", "not in the table"),
    ("# run: ", "# ", "no run"),
    ("cq_ps_tt", "cq_tt", "columns"),
])
def test_garbled_results_fail(tmp_path, old, new, message):
    path = tmp_path / "DFFR_X1.tsv"
    fs.write_results(path, SWEEP, FOUND, "commit 0000000, nokit, 2 of 8 cores")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SweepError, match=message):
        fs.read_results(path)


# ------------------------------------------------------------------------------
# Committed sweep and schematic
# ------------------------------------------------------------------------------

def test_schematic_holds_the_committed_pick():
    run, chosen, sweep, found = fs.read_results()
    point = next(point for point in sweep if point.index == chosen)
    schematic = cdl.read(fs.CELL)
    for device, width in point.widths().items():
        assert schematic.devices[device].w == width, device
    assert run.startswith("commit ") and sorted(found) == sorted(fs.CORNERS)


@needs_models
def test_recorded_pick_against_a_finer_run_of_it_alone(tmp_path):
    # The chosen point is simulated again on its own at a quarter of the sweep's
    # step bound, so a sweep that read the wrong edge or output would fail.
    run, chosen, sweep, found = fs.read_results()
    point = next(point for point in sweep if point.index == chosen)
    again = fs.simulate_point(TT, point, tmp_path, max_step_ps=fs.MAX_STEP_PS / 4)
    kept = found[TT][chosen]
    assert abs(kept.total - again.total) <= 0.05 * again.total, f"sweep {kept}, alone {again}"


@needs_models
@pytest.mark.parametrize("corner_name", fs.CORNERS)
def test_schematic_captures_and_resets(tmp_path, corner_name):
    assert fs.check_function(corner_name, tmp_path) == []
