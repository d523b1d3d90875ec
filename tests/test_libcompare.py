# ------------------------------------------------------------------------------
# test_libcompare.py    Liberty delay and slew comparison tests
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ignis import libcompare
from ignis.libread import Library, LibertyError

SAMPLE = Path(__file__).parent / "cases" / "sample_tt.lib"
RISE = "A->Y negative_unate cell_rise slew 0.01 load 0.001"
FALL = "A->Y negative_unate cell_fall slew 0.5 load 0.001"


def edited(tmp_path, *swaps):
    text = SAMPLE.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "after.lib"
    path.write_text(text)
    return Library(path)


def test_same_file_differs_nowhere():
    differences = libcompare.compare(Library(SAMPLE), Library(SAMPLE), "INV_X1")
    assert len(differences) == 4 * 9
    assert all(difference.absolute == 0 for difference in differences)


def test_transposed_tables_are_named_by_slew_then_load():
    entries = libcompare.entries(Library(SAMPLE), "XOR_X1")
    assert entries["A->Y non_unate cell_rise slew 0.07 load 0.0005"] == pytest.approx(0.052e-9)


@pytest.mark.parametrize("rise, fall, widest", [("0.013", "0.105", FALL), ("0.014", "0.104", RISE)])
def test_largest_absolute_in_either_order(tmp_path, rise, fall, widest):
    after = edited(tmp_path, ('values ("0.011,', f'values ("{rise},'), ('"0.102, 0.122, 0.172"', f'"{fall}, 0.122, 0.172"'))
    found, _ = libcompare.largest(libcompare.compare(Library(SAMPLE), after, "INV_X1"))
    assert found.entry == widest


@pytest.mark.parametrize("rise, fall, furthest", [("0.0111", "0.112", FALL), ("0.012", "0.103", RISE)])
def test_largest_relative_in_either_order(tmp_path, rise, fall, furthest):
    after = edited(tmp_path, ('values ("0.011,', f'values ("{rise},'), ('"0.102, 0.122, 0.172"', f'"{fall}, 0.122, 0.172"'))
    _, found = libcompare.largest(libcompare.compare(Library(SAMPLE), after, "INV_X1"))
    assert found.entry == furthest


def test_a_tie_goes_to_the_first_entry():
    same = [libcompare.Difference("first", 1e-10, 2e-10), libcompare.Difference("second", 1e-10, 2e-10)]
    assert [found.entry for found in libcompare.largest(same)] == ["first", "first"]


def test_a_zero_entry_that_moves_is_infinitely_far():
    assert libcompare.Difference("zero", 0.0, 1e-12).relative == float("inf")
    assert libcompare.Difference("zero", 0.0, 0.0).relative == 0


def test_entry_in_one_file_only_fails(tmp_path):
    after = edited(tmp_path, ('        fall_transition (delay_3x3) {\n          values ("0.014, 0.024, 0.064", '
                    '"0.034, 0.044, 0.084", "0.104, 0.124, 0.174");\n        }\n', ""))
    with pytest.raises(LibertyError, match="9 entries are in one file only"):
        libcompare.compare(Library(SAMPLE), after, "INV_X1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        libcompare.compare(Library(SAMPLE), Library(tmp_path / "none.lib"), "INV_X1")


def test_garbled_table_fails(tmp_path):
    after = edited(tmp_path, ('values ("0.011,', 'values ("0.0x1,'))
    with pytest.raises(LibertyError, match="not a list of numbers"):
        libcompare.compare(Library(SAMPLE), after, "INV_X1")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="no cell FAM_X1"):
        libcompare.compare(Library(SAMPLE), Library(SAMPLE), "FAM_X1")


def test_nothing_to_compare_fails():
    with pytest.raises(LibertyError, match="no entries"):
        libcompare.largest([])


def test_command_line_names_the_largest(tmp_path, capsys):
    edited(tmp_path, ('"0.102, 0.122, 0.172"', '"0.105, 0.122, 0.172"'))
    assert libcompare.main([str(SAMPLE), str(tmp_path / "after.lib"), "--cell", "INV_X1"]) == 0
    assert f"largest absolute: 3.000 ps (2.941%) at {FALL}" in capsys.readouterr().out
    assert libcompare.main([str(SAMPLE), str(tmp_path / "none.lib"), "--cell", "INV_X1"]) == 1
