# ------------------------------------------------------------------------------
# test_buffer_sizing.py    BUF_X4 first-stage sweep
# ------------------------------------------------------------------------------

import pytest

from ignis import buffer_sizing as bs
from ignis import cdl
from ignis import characterise as ch
from ignis.buffer_sizing import Point, SweepError

TT, SS = bs.CORNERS
VDD = 1.8


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

WIDTHS = {0: (0.42, 0.7), 1: (0.65, 1.0), 2: (0.81, 1.415)}


def test_worst_edge_and_corners_in_either_order():
    # Point 0 is 10% slow at tt on its rise and point 1 is 5% slow at ss on its fall.
    found = {TT: {0: (110.0, 90.0), 1: (100.0, 95.0)}, SS: {0: (200.0, 190.0), 1: (180.0, 210.0)}}
    assert bs.scores(found) == pytest.approx({0: 1.1, 1: 210 / 200})
    assert bs.pick(found, WIDTHS) == 1
    swapped = {SS: {1: (210.0, 180.0), 0: (190.0, 200.0)}, TT: {1: (95.0, 100.0), 0: (90.0, 110.0)}}
    assert bs.pick(swapped, WIDTHS) == 1


def test_the_greater_corner_ratio_binds_in_either_order():
    fast_at_tt = {TT: {0: (100.0, 100.0), 1: (104.0, 104.0)}, SS: {0: (212.0, 212.0), 1: (200.0, 200.0)}}
    assert bs.pick(fast_at_tt, WIDTHS) == 1
    fast_at_ss = {TT: {0: (104.0, 104.0), 1: (100.0, 100.0)}, SS: {0: (200.0, 200.0), 1: (212.0, 212.0)}}
    assert bs.pick(fast_at_ss, WIDTHS) == 0


def test_a_tie_goes_to_the_smaller_first_stage():
    found = {TT: {2: (100.0, 100.0), 0: (100.05, 100.0)}, SS: {2: (200.0, 200.0), 0: (200.0, 200.0)}}
    assert bs.pick(found, WIDTHS) == 0
    found = {TT: {2: (100.0, 100.0), 0: (100.2, 100.0)}, SS: {2: (200.0, 200.0), 0: (200.0, 200.0)}}
    assert bs.pick(found, WIDTHS) == 2


def test_corners_with_other_points_fail():
    with pytest.raises(SweepError, match="differ"):
        bs.scores({TT: {0: (1.0, 1.0), 1: (1.0, 1.0)}, SS: {0: (1.0, 1.0)}})


def test_nothing_to_pick_fails():
    with pytest.raises(SweepError, match="no corner"):
        bs.scores({})
    with pytest.raises(SweepError, match="no point"):
        bs.scores({TT: {}, SS: {}})


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

SWEEP = [Point(0, 0.42, 0.7), Point(1, 0.81, 1.415)]


def output(**changed):
    values = {"0.rise": "1.5E-10", "0.fall": "1.4E-10", "0.low": "1E-6", "0.high": "1.79999",
              "1.rise": "1.3E-10", "1.fall": "1.2E-10", "1.low": "2E-6", "1.high": "1.8"}
    values.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_delays_are_read_in_ps():
    assert bs.delays(output(), SWEEP, VDD) == {0: pytest.approx((150.0, 140.0)), 1: pytest.approx((130.0, 120.0))}


@pytest.mark.parametrize("changed, message", [
    ({"1.fall": None}, "missing"),
    ({"0.rise": "failed"}, "garbled"),
    ({"0.rise": "nan"}, "not a number"),
    ({"1.high": "1.7"}, "not 1.8 V"),
    ({"0.low": "0.05"}, "not 0 V"),
    ({"0.fall": "-2E-12"}, "not positive"),
])
def test_a_missing_garbled_or_unsettled_figure_fails(changed, message):
    with pytest.raises(SweepError, match=message):
        bs.delays(output(**changed), SWEEP, VDD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture
def models(tmp_path, monkeypatch):
    path = tmp_path / ch.MODELS
    path.parent.mkdir(parents=True)
    path.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_deck_holds_every_point_with_its_own_first_stage(models):
    deck = bs.deck(TT, SWEEP)
    assert "set num_threads=1" in deck and f"{ch.MODELS}\" tt" in deck
    assert deck.count("Xbuffer") == 2 and deck.count("Xdriver") == 2 and deck.count("Xload") == 2 * bs.LOADS
    assert "XMN1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42" in deck
    assert "XMP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415" in deck
    assert deck.count("XMN2 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65") == 2
    assert "Xbuffer1 a1 x1 VPWR VGND BUF_X4_1" in deck
    assert "Xload1_3 x1 y1_3 VPWR VGND INV_X4" in deck


def test_deck_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SweepError, match="no models"):
        bs.deck(TT, SWEEP)


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

FOUND = {TT: {0: (150.0, 140.0), 1: (130.0, 120.0)}, SS: {0: (300.0, 280.0), 1: (260.0, 250.0)}}


def test_results_read_back(tmp_path):
    path = tmp_path / "BUF_X4.tsv"
    assert bs.write_results(path, SWEEP, FOUND, "commit 0000000, nokit, 2 of 8 cores") == 1
    run, chosen, sweep, found = bs.read_results(path)
    assert run == "commit 0000000, nokit, 2 of 8 cores" and chosen == 1
    assert sweep == SWEEP and found == FOUND


def test_missing_results_fail(tmp_path):
    with pytest.raises(SweepError, match="no sweep results"):
        bs.read_results(tmp_path / "BUF_X4.tsv")


@pytest.mark.parametrize("old, new, message", [
    ("\t130.0\t", "\tfast\t", "cannot read"),
    ("# chosen: 1", "# chosen: 0", "not the one the table gives"),
    ("# chosen: 1", "# chosen: 7", "not in the table"),
    ("# run: ", "# ", "no run"),
    ("rise_ps_tt", "rise_tt", "columns"),
])
def test_garbled_results_fail(tmp_path, old, new, message):
    path = tmp_path / "BUF_X4.tsv"
    bs.write_results(path, SWEEP, FOUND, "commit 0000000, nokit, 2 of 8 cores")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SweepError, match=message):
        bs.read_results(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "BUF_X4.tsv"
    bs.write_results(path, SWEEP, FOUND, "commit 0000000, nokit, 2 of 8 cores")
    path.write_text(path.read_text().rstrip("\n").rsplit("\t", 1)[0] + "\n")
    with pytest.raises(SweepError, match="cannot read"):
        bs.read_results(path)


# ------------------------------------------------------------------------------
# Committed sweep
# ------------------------------------------------------------------------------

def test_schematic_holds_the_committed_pick():
    run, chosen, sweep, found = bs.read_results()
    point = next(point for point in sweep if point.index == chosen)
    schematic = cdl.read(bs.CELL)
    assert (schematic.devices["MN1"].w, schematic.devices["MP1"].w) == (point.n_w, point.p_w)
    assert run.startswith("commit ") and sorted(found) == sorted(bs.CORNERS)


def test_recorded_pick_against_a_finer_run_of_it_alone(tmp_path, monkeypatch):
    # The chosen point is simulated again on its own at a quarter of the
    # sweep's step bound, so a sweep that read the wrong edge, the wrong point
    # or half the delay would fail.
    run, chosen, sweep, found = bs.read_results()
    point = next(point for point in sweep if point.index == chosen)
    monkeypatch.setattr(bs, "MAX_STEP_PS", bs.MAX_STEP_PS / 4)
    alone = bs.simulate(TT, [point], tmp_path)[point.index]
    recorded = found[TT][point.index]
    for edge, (kept, again) in zip(("rise", "fall"), zip(recorded, alone)):
        assert abs(kept - again) <= 0.05 * again, f"{edge}: sweep {kept:.1f} ps, alone {again:.1f} ps"
