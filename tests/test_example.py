# ------------------------------------------------------------------------------
# test_example.py    README's example through floorplan and power grid
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ignis import ROOT

EXAMPLE = ROOT / "block" / "example"
PLATFORM = ROOT / "build" / "platform" / "ignis"
SECTION = "## Placing and routing a design on ignis"
STEP = "2_4_floorplan_pdn"

# Least core that the power grid takes, and one site or row short of it
LEAST_WIDTH = 28.80
LEAST_HEIGHT = 29.97
SITE = 0.48
ROW = 3.33
CORE_X0, CORE_Y0 = 4.8, 6.66


# ------------------------------------------------------------------------------
# README
# ------------------------------------------------------------------------------

def section(text):
    start = text.find(SECTION)
    if start < 0:
        raise AssertionError(f"README.md has no section '{SECTION}'")
    end = text.find("\n## ", start + len(SECTION))
    return text[start:] if end < 0 else text[start:end]


def blocks(text):
    return re.findall(r"^```[^\n]*\n(.*?)^```", text, re.M | re.S)


def only(found, what):
    if len(found) != 1:
        raise AssertionError(f"README.md shows {len(found)} {what}, not one")
    return found[0]


@pytest.fixture(scope="module")
def readme():
    return section((ROOT / "README.md").read_text())


@pytest.fixture(scope="module")
def config(readme):
    return only([block for block in blocks(readme) if "export DESIGN_NAME" in block], "config.mk files")


@pytest.fixture(scope="module")
def command(readme):
    lines = [line for block in blocks(readme) for line in block.splitlines()
             if line.startswith("make ") and "$FLOW_HOME/Makefile" in line]
    return only(lines, "flow commands")


def test_readme_shows_the_example_config(config):
    assert config == (EXAMPLE / "config.mk").read_text()


def test_readme_shows_the_example_routed_check(readme):
    shown = only([block for block in blocks(readme) if "[routed]" in block], "routed configurations")
    assert shown == (EXAMPLE / "routed.toml").read_text()


def test_readme_states_the_least_core(readme):
    assert f"{LEAST_WIDTH:.2f} um wide (60 sites)" in readme
    assert f"{LEAST_HEIGHT:.2f} um high (9 rows)" in readme
    assert round(LEAST_WIDTH / SITE, 6) == 60 and round(LEAST_HEIGHT / ROW, 6) == 9


def test_readme_flow_runs_serially(command):
    assert command.split()[1] == "-j1"


def test_missing_section_fails():
    with pytest.raises(AssertionError, match="no section"):
        section("# ignis-carry\n\n## Tools\n")


def test_two_configs_fail():
    text = "```\nexport DESIGN_NAME = a\n```\n\n```\nexport DESIGN_NAME = b\n```\n"
    with pytest.raises(AssertionError, match="2 config.mk files"):
        only([block for block in blocks(text) if "export DESIGN_NAME" in block], "config.mk files")


# ------------------------------------------------------------------------------
# Flow runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set; it names the OpenROAD-flow-scripts flow folder")
    if not (Path(home) / "Makefile").is_file():
        pytest.fail(f"no OpenROAD-flow-scripts Makefile in FLOW_HOME={home}")
    if not (PLATFORM / "config.mk").is_file():
        pytest.fail(f"no assembled platform in {PLATFORM}; run make platform (or make) first")
    return home


def core(width, height):
    x1, y1 = round(CORE_X0 + width, 2), round(CORE_Y0 + height, 2)
    return [f"DIE_AREA=0 0 {round(x1 + CORE_X0, 2)} {round(y1 + CORE_Y0, 2)}",
            f"CORE_AREA={CORE_X0} {CORE_Y0} {x1} {y1}"]


def run(folder, config, command, flow, settings=(), root=True):
    """The README's config and command in a work folder of their own, up to the power grid."""
    folder.mkdir()
    for name in ("adder4.v", "constraint.sdc"):
        shutil.copy(EXAMPLE / name, folder / name)
    (folder / "config.mk").write_text(config)

    # A make above pytest must not hand its job server to the flow's make.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=flow, NUM_CORES="1")
    if root:
        env["IGNIS_ROOT"] = str(ROOT)
    else:
        env.pop("IGNIS_ROOT", None)
    line = " ".join([command] + [f"'{setting}'" for setting in settings] + [STEP])
    done = subprocess.run(["bash", "-c", line], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    result = folder / "results" / "ignis" / "adder4" / "base" / f"{STEP}.odb"
    return done.returncode, done.stdout + done.stderr, result


def test_readme_example_builds_its_power_grid(tmp_path, config, command, flow):
    code, output, result = run(tmp_path / "work", config, command, flow)
    assert code == 0, output[-3000:]
    assert result.is_file()


def test_least_core_builds_its_power_grid(tmp_path, config, command, flow):
    code, output, result = run(tmp_path / "work", config, command, flow, core(LEAST_WIDTH, LEAST_HEIGHT))
    assert code == 0, output[-3000:]
    assert result.is_file()


def test_core_one_site_too_narrow_fails_at_pdn(tmp_path, config, command, flow):
    code, output, result = run(tmp_path / "work", config, command, flow, core(LEAST_WIDTH - SITE, LEAST_HEIGHT))
    assert code != 0
    assert re.search(r"PDN-0185\] Insufficient width \(28\.32 um\) to add straps on layer met4", output), output[-3000:]
    assert not result.exists()


def test_core_one_row_too_low_fails_at_pdn(tmp_path, config, command, flow):
    code, output, result = run(tmp_path / "work", config, command, flow, core(LEAST_WIDTH, LEAST_HEIGHT - ROW))
    assert code != 0
    assert re.search(r"PDN-0185\] Insufficient width \(26\.64 um\) to add straps on layer met5", output), output[-3000:]
    assert not result.exists()


def test_config_without_ignis_root_fails(tmp_path, config, command, flow):
    code, output, result = run(tmp_path / "work", config, command, flow, root=False)
    assert code != 0
    assert "IGNIS_ROOT is not set" in output
    assert not result.exists()
