# ------------------------------------------------------------------------------
# test_template.py    Row template reader
# ------------------------------------------------------------------------------

import re

import pytest

from ignis import ROOT, cdl, template


def variant(tmp_path, old, new):
    text = (ROOT / "tech" / "template.toml").read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / "template.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def test_committed_template_loads():
    t = template.load()
    assert t.height == 9 * t.pitch == 3330
    assert t.site_width == 480


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="no template"):
        template.load(tmp_path / "absent.toml")


def test_garbled_template_fails(tmp_path):
    path = variant(tmp_path, r"^height  = 3.33", "height  = = 3.33")
    with pytest.raises(template.TemplateError, match="not TOML"):
        template.load(path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="nokit"):
        template.load(variant(tmp_path, r'^kit = "sky130A"', 'kit = "nokit"'))


def test_missing_key_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="strap_width"):
        template.load(variant(tmp_path, r"^strap_width = 0.17.*$", ""))


def test_off_grid_length_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="grid"):
        template.load(variant(tmp_path, r"^pitch   = 0.37 ", "pitch   = 0.372"))


def test_tap_pitch_at_limit_passes(tmp_path):
    assert template.load(variant(tmp_path, r"^max_sites   = 56", "max_sites   = 56")).tap_max_sites == 56


def test_tap_pitch_just_past_limit_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="tap pitch"):
        template.load(variant(tmp_path, r"^max_sites   = 56", "max_sites   = 57"))


def test_tap_distance_just_past_latchup_fails(tmp_path):
    path = variant(tmp_path, r"^distance    = 13.44", "distance    = 14.525")
    with pytest.raises(template.TemplateError, match="latch-up"):
        template.load(path)


def test_missing_schematic_fails():
    with pytest.raises(cdl.SchematicError, match="no schematic"):
        cdl.read("NOCELL")


def test_schematic_with_foreign_device_fails(tmp_path):
    path = tmp_path / "X.cdl"
    path.write_text(".SUBCKT X A Y VPWR VGND\nM1 Y A VGND VGND nokit_nfet w=1 l=0.15\n.ENDS X\n")
    with pytest.raises(cdl.SchematicError, match="not a device"):
        cdl.read("X", path)


def test_tap_island_at_the_least_implant_width_loads(tmp_path):
    template.load(variant(tmp_path, r"^p_island    = \[0.38, 1.05\]", "p_island    = [0.38, 0.76]"))


def test_tap_island_just_under_the_least_implant_width_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="tap islands"):
        template.load(variant(tmp_path, r"^p_island    = \[0.38, 1.05\]", "p_island    = [0.38, 0.755]"))


def test_tap_island_across_the_implant_edge_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="tap islands"):
        template.load(variant(tmp_path, r"^n_island    = \[2.28, 2.95\]", "n_island    = [1.4, 2.95]"))


def test_template_without_tap_islands_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="p_island"):
        template.load(variant(tmp_path, r"^p_island    = \[0.38, 1.05\]\n", ""))
