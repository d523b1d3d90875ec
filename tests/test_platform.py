# ------------------------------------------------------------------------------
# test_platform.py    Flow platform held to the row template
# ------------------------------------------------------------------------------

import shutil

import pytest

from ignis import ROOT, cells, libread, platform, template

FOLDER = ROOT / "platform" / "ignis"


@pytest.fixture(scope="module")
def rows():
    return template.load()


def copy_platform(tmp_path):
    folder = tmp_path / "platform"
    shutil.copytree(FOLDER, folder)
    return folder


def test_committed_platform_matches_template(rows):
    platform.check(FOLDER, rows, ROOT / "lef")


def test_tracks_site_and_tap_distance_are_the_templates(rows):
    tracks = (FOLDER / "make_tracks.tcl").read_text()
    assert "make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in tracks
    assert "make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in tracks
    assert "export PLACE_SITE = ignis_core" in (FOLDER / "config.mk").read_text()
    assert "-distance 13.44 " in (FOLDER / "tapcell.tcl").read_text()
    assert (rows.site_width, rows.height, rows.tap_distance) == (480, 3330, 13440)


def test_generated_files_equal_committed(rows):
    for name, text in platform.generate(rows).items():
        assert (FOLDER / name).read_text() == text, name


def test_tap_distance_at_limit_passes(rows):
    platform.check_tapcell("tapcell -distance 13.44 -tapcell_master TAP -endcap_master TAP\n", rows)


def test_tap_distance_just_past_limit_fails(rows):
    with pytest.raises(platform.PlatformError, match="13.445 um is past the template's 13.44 um"):
        platform.check_tapcell("tapcell -distance 13.445 -tapcell_master TAP -endcap_master TAP\n", rows)


def test_tap_distance_short_of_template_fails(rows):
    with pytest.raises(platform.PlatformError, match="differs"):
        platform.check_tapcell("tapcell -distance 13.435 -tapcell_master TAP -endcap_master TAP\n", rows)


def test_tap_without_end_cap_fails(rows):
    with pytest.raises(platform.PlatformError, match="-endcap_master"):
        platform.check_tapcell("tapcell -distance 13.44 -tapcell_master TAP\n", rows)


def test_wrong_tap_master_fails(rows):
    with pytest.raises(platform.PlatformError, match="FILL1"):
        platform.check_tapcell("tapcell -distance 13.44 -tapcell_master FILL1 -endcap_master TAP\n", rows)


def test_track_pitch_off_by_one_step_fails(rows):
    text = platform.tracks(rows).replace("met2 -x_offset 0.24 -x_pitch 0.48", "met2 -x_offset 0.24 -x_pitch 0.485")
    with pytest.raises(platform.PlatformError, match="met2 x pitch and offset"):
        platform.check_tracks(text, rows)


def test_missing_track_layer_fails(rows):
    text = "\n".join(line for line in platform.tracks(rows).splitlines() if "met3" not in line)
    with pytest.raises(platform.PlatformError, match="no tracks on met3"):
        platform.check_tracks(text, rows)


def test_garbled_track_line_fails(rows):
    with pytest.raises(platform.PlatformError, match="cannot read"):
        platform.check_tracks(platform.tracks(rows) + "make_tracks met1 -x_pitch\n", rows)


def test_wrong_site_fails(rows):
    with pytest.raises(platform.PlatformError, match="PLACE_SITE is 'unit'"):
        platform.check_config(platform.config(rows).replace("PLACE_SITE = ignis_core", "PLACE_SITE = unit"), rows)


def test_site_lef_of_other_size_fails(rows):
    text = (ROOT / "lef" / "ignis_core.lef").read_text().replace("SIZE 0.48 BY 3.33", "SIZE 0.48 BY 3.7")
    with pytest.raises(platform.PlatformError, match="0.48 by 3.7 um"):
        platform.check_site(text, rows, "ignis_core.lef")


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="no template"):
        template.load(tmp_path / "template.toml")


def test_missing_site_lef_fails(tmp_path, rows):
    with pytest.raises(platform.PlatformError, match="no site LEF"):
        platform.check(FOLDER, rows, tmp_path)


def test_missing_platform_file_fails(tmp_path, rows):
    folder = copy_platform(tmp_path)
    (folder / "tapcell.tcl").unlink()
    with pytest.raises(platform.PlatformError, match="no platform file"):
        platform.check(folder, rows, ROOT / "lef")


def test_edited_platform_file_fails(tmp_path, rows):
    folder = copy_platform(tmp_path)
    (folder / "pdn.tcl").write_text((folder / "pdn.tcl").read_text() + "\n")
    with pytest.raises(platform.PlatformError, match="differs from what ignis.platform generates"):
        platform.check(folder, rows, ROOT / "lef")


def test_merged_lef_holds_site_and_every_cell(rows):
    text = platform.merge_lef([ROOT / "lef" / f"{name}.lef" for name in [rows.site] + cells.NAMES], rows.site)
    assert text.count("END LIBRARY") == 1
    assert all(f"MACRO {name}\n" in text for name in cells.NAMES)


def test_missing_cell_lef_fails(tmp_path, rows):
    with pytest.raises(platform.PlatformError, match="no LEF at"):
        platform.merge_lef([ROOT / "lef" / "ignis_core.lef", tmp_path / "INV_X1.lef"], rows.site)


def test_assemble_without_flow_fails(tmp_path, rows, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME is not set"):
        platform.assemble(tmp_path / "ignis", rows, gds_folder=tmp_path)


# ------------------------------------------------------------------------------
# Cells named to the flow
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    return libread.Library(ROOT / "lib" / f"ignis__{platform.CORNER}.lib")


def test_platform_names_tie_buffer_and_driver(rows):
    text = (FOLDER / "config.mk").read_text()
    assert "export TIEHI_CELL_AND_PORT    = TIE_X1 HI" in text
    assert "export TIELO_CELL_AND_PORT    = TIE_X1 LO" in text
    assert "export MIN_BUF_CELL_AND_PORTS = BUF_X4 A X" in text
    assert "export ABC_DRIVER_CELL        = BUF_X4" in text
    assert "export CTS_BUF_LIST = BUF_X4" in text
    assert "SKIP_REPAIR_TIE_FANOUT" not in text


def test_generated_cells_are_the_librarys(rows, library):
    platform.check_cells(platform.config(rows), library)


def test_kit_tie_cell_fails(rows, library):
    text = platform.config(rows).replace("= TIE_X1 HI", "= nokit__conb_1 HI")
    with pytest.raises(platform.PlatformError, match="no cell nokit__conb_1"):
        platform.check_cells(text, library)


def test_kit_buffer_fails(rows, library):
    text = platform.config(rows).replace("= BUF_X4 A X", "= nokit__buf_4 A X")
    with pytest.raises(platform.PlatformError, match="no cell nokit__buf_4"):
        platform.check_cells(text, library)


def test_kit_driver_fails(rows, library):
    text = platform.config(rows).replace("ABC_DRIVER_CELL        = BUF_X4", "ABC_DRIVER_CELL        = nokit__buf_1")
    with pytest.raises(platform.PlatformError, match="no cell nokit__buf_1"):
        platform.check_cells(text, library)


def test_kit_fill_fails(rows, library):
    text = platform.config(rows).replace("FILL_CELLS ?= FILL1 FILL2", "FILL_CELLS ?= FILL1 nokit__fill_2")
    with pytest.raises(platform.PlatformError, match="no cell nokit__fill_2"):
        platform.check_cells(text, library)


def test_tie_low_on_high_pin_fails(rows, library):
    text = platform.config(rows).replace("= TIE_X1 LO", "= TIE_X1 HI")
    with pytest.raises(platform.PlatformError, match="TIELO_CELL_AND_PORT names TIE_X1 HI, which does not drive 0"):
        platform.check_cells(text, library)


def test_tie_high_on_low_pin_fails(rows, library):
    text = platform.config(rows).replace("= TIE_X1 HI", "= TIE_X1 LO")
    with pytest.raises(platform.PlatformError, match="TIEHI_CELL_AND_PORT names TIE_X1 LO, which does not drive 1"):
        platform.check_cells(text, library)


def test_missing_tie_pin_fails(rows, library):
    text = platform.config(rows).replace("= TIE_X1 HI", "= TIE_X1 H")
    with pytest.raises(platform.PlatformError, match="TIE_X1 has no pin H"):
        platform.check_cells(text, library)


def test_inverter_as_buffer_fails(rows, library):
    text = platform.config(rows).replace("= BUF_X4 A X", "= INV_X4 A Y")
    with pytest.raises(platform.PlatformError, match="INV_X4 Y, which is not A buffered"):
        platform.check_cells(text, library)


def test_inverter_as_driver_fails(rows, library):
    text = platform.config(rows).replace("ABC_DRIVER_CELL        = BUF_X4", "ABC_DRIVER_CELL        = INV_X1")
    with pytest.raises(platform.PlatformError, match="INV_X1 is not a buffer"):
        platform.check_cells(text, library)


def test_kit_clock_buffer_fails(rows, library):
    text = platform.config(rows).replace("CTS_BUF_LIST = BUF_X4", "CTS_BUF_LIST = nokit__clkbuf_4")
    with pytest.raises(platform.PlatformError, match="no cell nokit__clkbuf_4"):
        platform.check_cells(text, library)


# TritonCTS takes an inverter in its buffer list and builds the tree as if of
# buffers, which inverts the clock at every odd depth.
def test_inverter_as_clock_buffer_fails(rows, library):
    text = platform.config(rows).replace("CTS_BUF_LIST = BUF_X4", "CTS_BUF_LIST = INV_X4")
    with pytest.raises(platform.PlatformError, match="CTS_BUF_LIST names INV_X4, which is not a buffer"):
        platform.check_cells(text, library)


@pytest.mark.parametrize("cells", ["BUF_X4 INV_X1", "INV_X1 BUF_X4"])
def test_inverter_beside_clock_buffer_fails(rows, library, cells):
    text = platform.config(rows).replace("CTS_BUF_LIST = BUF_X4", f"CTS_BUF_LIST = {cells}")
    with pytest.raises(platform.PlatformError, match="CTS_BUF_LIST names INV_X1, which is not a buffer"):
        platform.check_cells(text, library)


def test_two_clock_buffers_pass(rows, library):
    platform.check_cells(platform.config(rows).replace("CTS_BUF_LIST = BUF_X4", "CTS_BUF_LIST = BUF_X4 BUF_X4"), library)


def test_missing_clock_buffer_setting_fails(rows, library):
    text = "\n".join(line for line in platform.config(rows).splitlines() if "CTS_BUF_LIST" not in line)
    with pytest.raises(platform.PlatformError, match="CTS_BUF_LIST is not set"):
        platform.check_cells(text, library)


def test_empty_clock_buffer_setting_fails(rows, library):
    text = platform.config(rows).replace("CTS_BUF_LIST = BUF_X4", "CTS_BUF_LIST =")
    with pytest.raises(platform.PlatformError, match="CTS_BUF_LIST names no cell"):
        platform.check_cells(text, library)


def test_buffer_setting_of_two_words_fails(rows, library):
    text = platform.config(rows).replace("= BUF_X4 A X", "= BUF_X4 A")
    with pytest.raises(platform.PlatformError, match="not 3 words"):
        platform.check_cells(text, library)


def test_missing_tie_setting_fails(rows, library):
    text = "\n".join(line for line in platform.config(rows).splitlines() if "TIELO" not in line)
    with pytest.raises(platform.PlatformError, match="TIELO_CELL_AND_PORT is not set"):
        platform.check_cells(text, library)


def test_missing_liberty_fails(tmp_path, rows):
    with pytest.raises(platform.PlatformError, match="no Liberty file"):
        platform.check(FOLDER, rows, ROOT / "lef", tmp_path / "ignis.lib")
