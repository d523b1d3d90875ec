# ------------------------------------------------------------------------------
# test_benches.py    Swing and XNOR level benches and their cross-checks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ignis import ROOT
from ignis.cells import load
from ignis import characterise as ch
from ignis.characterise import evaluate
from ignis import reference as ref

BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "hybrid_standin.spice"
EXTRACTED = ROOT / "build" / "extracted"

CELLS = {"fah": "FAH_X1", "fahn": "FAHN_X1"}
CARRY = {"fah": "CON", "fahn": "CO"}
STATE_NS = 20
RAMP_NS = 0.05

DC_TOLERANCE = 0.010
XNOR_TOLERANCE = 0.005



class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def extracted_header(corner_name, folder=EXTRACTED):
    """Models, conditions and netlists, as signoff puts them ahead of a deck."""
    try:
        entry = ref.corner(corner_name)
        lines = ref.models(entry.process)
    except ref.ReferenceError as error:
        raise BenchError(str(error)) from None
    lines += [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    for cell in ("INV_X1", "FAH_X1", "FAHN_X1"):
        netlist = Path(folder) / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no netlist at {netlist}; make gds and signoff extract write it")
        lines.append(f".include \"{netlist}\"")
    return lines, entry.vdd


def standin_header(vdd=1.6, **levels):
    planted = " ".join(f"{name}={value}" for name, value in levels.items())
    return [".temp 25", f".param vdd={vdd}", f".include \"{STANDIN}\""] + ([f".param {planted}"] if planted else [])


def assemble(bench, header):
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    return "\n".join([title] + header + [body])


def run(text, folder):
    try:
        return ref.run(text, folder)
    except ref.ReferenceError as error:
        raise BenchError(str(error)) from None


def printed(text, names):
    """The named 'name = value' lines; a missing, repeated or garbled one fails."""
    try:
        return ch.parse(text, names)
    except ch.CharacteriseError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Stimulus read back from the deck
# ------------------------------------------------------------------------------

def statements(text, prefix):
    """Source statements of the deck whose names start with prefix, continuations joined."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("+") and current:
            found[current] += " " + line[1:].strip()
        elif line.lower().startswith(prefix.lower()):
            current = line.split()[0]
            found[current] = line.strip()
        else:
            current = None
    return found


def pwl_value(statement, time_ns):
    words = re.search(r"PWL\((.*)\)", statement).group(1).split()
    points = []
    for at, value in zip(words[::2], words[1::2]):
        at = at.strip("'")
        ramp = at.endswith("+ramp")
        base = at.removesuffix("+ramp")
        points.append((float(base.removesuffix("n")) + (RAMP_NS if ramp else 0), {"{vdd}": 1, "0": 0}[value]))
    level = points[0][1]
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time_ns <= t2:
            return v1 + (v2 - v1) * (time_ns - t1) / (t2 - t1) if t2 > t1 else v2
        if time_ns > t2:
            level = v2
    return level


def states(bench="swing"):
    """Pin levels (pin1, pin2, pin3) of each state; every pin is driven through an INV_X1."""
    sources = statements((BENCHES / f"{bench}.sp").read_text(), "Vpin")
    ends = [(k + 1) * STATE_NS - 1 for k in range(8)]
    return [tuple(1 - round(pwl_value(sources[f"Vpin{n}"], t)) for n in (1, 2, 3)) for t in ends]


def vectors(bench, keyword):
    """The deck's 'compose NAME values ...' lines, as lists of 0 and 1."""
    found = {}
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 3 and words[0] == "compose" and words[1].startswith(keyword) and words[2] == "values":
            found[words[1].removeprefix(keyword)] = [int(word) for word in words[3:]]
    return found


# Node logic as the schematics give it. FAHN_X1's second XNOR takes CI = !CI_N.
def xnor_logic(cell, pins):
    one, two, three = pins
    carry = three if cell == "fah" else 1 - three
    return {"xnor1": 1 - (one ^ two), "xnor2": 1 - (one ^ two ^ carry)}


def xnor_degraded(cell, pins):
    """Nodes high through their NMOS pass gates, at VDD less a threshold."""
    one, two, three = pins
    carry = three if cell == "fah" else 1 - three
    return {"xnor1": one == two == 1, "xnor2": (one ^ two) == carry == 1}


# ------------------------------------------------------------------------------
# Sequence and expected levels
# ------------------------------------------------------------------------------

def test_both_benches_step_through_every_state_one_pin_at_a_time():
    sequence = states("swing")
    assert states("xnor_level") == sequence
    assert sorted(sequence) == sorted((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))
    for before, after in zip(sequence, sequence[1:]):
        assert sum(x != y for x, y in zip(before, after)) == 1


def test_expected_output_levels_follow_the_cell_functions():
    expected = vectors("swing", "expect_")
    assert len(expected) == 4
    for cell, name in CELLS.items():
        model = load(name)
        pins = [pin for pin, direction in model.pins.items() if direction == "input"]
        for output, port in (("s", "S"), ("carry", CARRY[cell])):
            levels = [evaluate(model.function[port], dict(zip(pins, state))) for state in states()]
            assert expected[f"{output}_{cell}"] == levels, f"{name} {port}"


def test_xnor_logic_follows_the_schematics_and_every_degraded_state_is_entered_from_low():
    logic = vectors("xnor_level", "logic_")
    sequence = states("xnor_level")
    for cell in CELLS:
        for node in ("xnor1", "xnor2"):
            levels = [xnor_logic(cell, state)[node] for state in sequence]
            assert logic[f"{node}_{cell}"] == levels, f"{cell} {node}"
            degraded = [k for k, state in enumerate(sequence) if xnor_degraded(cell, state)[node]]
            assert degraded, f"{cell} {node} is never degraded"
            for k in degraded:
                assert k > 0 and levels[k - 1] == 0, f"{cell} {node} in state {k} is not entered from low"


# ------------------------------------------------------------------------------
# Figures on stand-in cells
# ------------------------------------------------------------------------------

def swing_figures(tmp_path, **levels):
    text = run(assemble("swing", standin_header(**levels)), tmp_path)
    return printed(text, ["fah_margin_pct", "fahn_margin_pct"])


@pytest.mark.parametrize("s_high, carry_low, least", [(0.94, 0.03, 94.0), (0.97, 0.06, 94.0)])
def test_swing_takes_the_least_margin_in_either_order(tmp_path, s_high, carry_low, least):
    figures = swing_figures(tmp_path, s_high=s_high, carry_low=carry_low)
    assert figures == pytest.approx({"fah_margin_pct": least, "fahn_margin_pct": least}, abs=0.01)


def test_swing_of_ideal_outputs_is_full(tmp_path):
    assert swing_figures(tmp_path) == pytest.approx(
        {"fah_margin_pct": 100.0, "fahn_margin_pct": 100.0}, abs=0.01)


@pytest.mark.parametrize("stuck", [{"s_low": 1}, {"s_high": 0}, {"carry_low": 1}])
def test_swing_of_a_stuck_output_is_near_zero(tmp_path, stuck):
    figures = swing_figures(tmp_path, **stuck)
    assert figures["fah_margin_pct"] < 1 and figures["fahn_margin_pct"] < 1


@pytest.mark.parametrize("s_high, below", [(0.899, True), (0.901, False)])
def test_swing_just_past_the_limit(tmp_path, s_high, below):
    figures = swing_figures(tmp_path, s_high=s_high)
    assert figures["fah_margin_pct"] == pytest.approx(s_high * 100, abs=0.01)
    assert (figures["fah_margin_pct"] < 90) is below


@pytest.mark.parametrize("first, second", [(0.60, 0.55), (0.55, 0.60)])
def test_xnor_level_takes_the_lowest_in_either_order(tmp_path, first, second):
    text = run(assemble("xnor_level", standin_header(xnor1_high=first, xnor2_high=second)), tmp_path)
    figures = printed(text, ["fah_xnor_pct", "fahn_xnor_pct"])
    assert figures == pytest.approx({"fah_xnor_pct": 55.0, "fahn_xnor_pct": 55.0}, abs=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("fah_margin_pct = 97.5\n", "missing: fahn_margin_pct"),
    ("fah_margin_pct = 97.5\nfahn_margin_pct = \n", "garbled"),
    ("fah_margin_pct = 97.5\nfahn_margin_pct = 9x7\n", "garbled"),
    ("fah_margin_pct = 97.5\nfahn_margin_pct = nan\n", "not a number"),
    ("fah_margin_pct = 97.5\nfah_margin_pct = 96\nfahn_margin_pct = 97\n", "printed twice"),
])
def test_a_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(BenchError, match=message):
        printed(text, ["fah_margin_pct", "fahn_margin_pct"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist at"):
        extracted_header("ss_n40C_1v60", folder=tmp_path)


def test_a_missing_model_section_fails():
    with pytest.raises(ref.ReferenceError, match="no section nokit"):
        ref.models("nokit")


def test_a_failed_measurement_fails_the_run(tmp_path):
    text = assemble("swing", standin_header()).replace("v({$output}_{$cell})", "v(nowhere)")
    with pytest.raises(BenchError, match="ngspice failed"):
        run(text, tmp_path)


# ------------------------------------------------------------------------------
# Cross-checks on the extracted cells, at the slow corner
# ------------------------------------------------------------------------------

CHECK_CORNER = "ss_n40C_1v60"


def with_sources(text, sources, control):
    """The bench's circuit with its input sources and control block replaced."""
    lines, skipping, replaced = [], False, False
    for line in text.splitlines():
        if line.startswith("Vpin"):
            skipping = True
            if not replaced:
                lines += sources
                replaced = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        lines.append(line)
    if not replaced:
        raise BenchError("the deck has no Vpin sources")
    text = "\n".join(lines)
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < 0:
        raise BenchError("the deck has no control block")
    return text[:start] + "\n".join([".control"] + control) + "\n" + text[end:]


def test_swing_levels_match_dc_operating_points(tmp_path):
    header, vdd = extracted_header(CHECK_CORNER)
    sequence = states("swing")
    names = [f"{cell}_{output}_{k}" for cell in CELLS for output in ("s", "carry") for k in range(8)]
    bench = printed(run(assemble("swing", header), tmp_path / "bench"), names)

    sources = [f"Vpin{n} pin{n}_n 0 {vdd}" for n in (1, 2, 3)]
    control = ["set num_threads=1"]
    for k, state in enumerate(sequence):
        control += [f"alter vpin{n} = {(1 - level) * vdd:g}" for n, level in zip((1, 2, 3), state)]
        control.append("op")
        for cell in CELLS:
            for output in ("s", "carry"):
                control += [f"let level = v({output}_{cell})", f"echo dc_{cell}_{output}_{k} = $&level"]
    text = with_sources(assemble("swing", header), sources, control)
    dc = printed(run(text, tmp_path / "dc"), [f"dc_{name}" for name in names])

    far = {name: (bench[name], dc[f"dc_{name}"]) for name in names if abs(bench[name] - dc[f"dc_{name}"]) > DC_TOLERANCE}
    assert not far, f"levels more than {DC_TOLERANCE * 1000:g} mV from DC (bench, dc): {far}"


def test_xnor_level_matches_a_transient_of_its_state_alone(tmp_path):
    # FAH_X1's XNOR2 in state 4 (A B CI = 101), entered from state 3 (100): the
    # degraded input of the output inverter.
    cell, node, k = "fah", "xnor2", 4
    header, vdd = extracted_header(CHECK_CORNER)
    sequence = states("xnor_level")
    assert xnor_degraded(cell, sequence[k])[node]
    name = f"{cell}_{node}_{k}"
    bench = printed(run(assemble("xnor_level", header), tmp_path / "bench"), [name])[name]

    edge = 1
    sources = []
    for n, before, after in zip((1, 2, 3), sequence[k - 1], sequence[k]):
        start, end = (1 - before) * vdd, (1 - after) * vdd
        sources.append(f"Vpin{n} pin{n}_n 0 PWL(0 {start:g} {edge}n {start:g} '{edge}n+ramp' {end:g})")
    read = edge + STATE_NS
    tran = next(line for line in (BENCHES / "xnor_level.sp").read_text().splitlines() if line.startswith("tran "))
    words = tran.split()
    words[2] = f"{read}n"
    control = ["set num_threads=1", " ".join(words),
               f"meas tran alone find v(x{cell}.{node}) at={read}n", "echo alone_level = $&alone"]
    text = with_sources(assemble("xnor_level", header), sources, control)
    alone = printed(run(text, tmp_path / "alone"), ["alone_level"])["alone_level"]

    assert abs(bench - alone) <= XNOR_TOLERANCE, f"bench {bench:.4f} V, alone {alone:.4f} V"
