# ------------------------------------------------------------------------------
# flop.py    Flop bench of DFFR_X1 against the kit's dfrbp_1
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .cells import NAMES
from .characterise import CONFIG, CharacteriseError, configuration_corners, parse
from .drive import area
from . import characterise
from .reference import (EXTRACTED, ReferenceError, check_run, command, instance, models, read_results, run_line,
                        write_results)

DECK = ROOT / "benches" / "flop.sp"
RESULTS = ROOT / "doc" / "flop.csv"
RUNS = ROOT / "build" / "signoff" / "ignis.sim.flop" / "spec" / "flop"
LOAD = "INV_X1"


class FlopError(ReferenceError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Benched:
    key: str
    cell: str
    inverse: str            # the output that holds the inverse of Q

    @property
    def kit(self):
        return self.cell.startswith("sky130_fd_sc_hd__")

    def nets(self, clock, data, reset, q, inverse, power):
        found = {"CLK": clock, "D": data, "RESET_B": reset, "Q": q, self.inverse: inverse,
                 "VPWR": power, "VGND": "0"}
        if self.kit:
            found.update({"VPB": power, "VNB": "0"})
        return found


CELLS = {
    "dffr":      Benched("dffr", "DFFR_X1", "QN"),
    "hd_dfrbp1": Benched("hd_dfrbp1", "sky130_fd_sc_hd__dfrbp_1", "Q_N"),
}


def benched():
    """Keys of the cells in the bench: DFFR_X1 once the library holds it, and the kit's flop."""
    return tuple(key for key, cell in CELLS.items() if cell.kit or cell.cell in NAMES)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

# Every edge is an ideal ramp whose 20% to 80% time is SLEW_PS, placed by its
# 50% point. A cycle runs from START_NS + k * PERIOD_NS, D moves at D_AT_NS
# into it and CLK rises at RISE_AT_NS and falls at FALL_AT_NS.
SLEW_PS = 50.0
LOADS = 4                   # INV_X1 inputs on Q, and as many on the inverse output
RESET_AT_NS = 0.2
START_NS = 0.5
PERIOD_NS = 4.0
D_AT_NS = 0.5
RISE_AT_NS = 1.5
FALL_AT_NS = 3.5
JUDGE_BEFORE_NS = 0.05      # levels are read this long before a cycle ends
TAIL_NS = 0.1
CHARGE_AFTER_NS = 0.5       # CLK's charge is taken up to this long after its edge
# Against a 1 ps bound at tt_025C_1v80 every figure moved by under 0.03%, in a
# quarter of the time.
MAX_STEP_PS = 5.0

# Cycles by their use: Q rises and falls with D set up 1 ns ahead, a setup probe
# of each edge with a capture of the other value after it, D held low, D toggled.
SETTLED = (0, 1)
PROBED = {"rise": 2, "fall": 4}
STEADY = (6, 7, 8, 9)
TOGGLED = (10, 11, 12, 13)
CYCLES = 14

# Setup search, with the characteriser's first bracket and push-out rule
SETUP_RANGE_NS = (-1.0, 1.0)
SETUP_STEPS = 12
PUSH_OUT = 1.10
RAIL_SHARE = 0.10

# Levels of D at the end of each cycle; None where a probe decides it
D_LEVELS = [1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0]
Q_LEVELS = [1, 0, None, 1, None, 0, 0, 0, 0, 0, 1, 0, 1, 0]

FIGURES = ("cq_rise_ps", "cq_fall_ps", "cqn_rise_ps", "cqn_fall_ps", "setup_rise_ps", "setup_fall_ps",
           "energy_steady_fj", "energy_toggle_fj", "clk_cap_ff")
WORSE = {"cq_ps": ("cq_rise_ps", "cq_fall_ps"), "setup_ps": ("setup_rise_ps", "setup_fall_ps")}


def ramp_ns():
    return SLEW_PS / 1000 / 0.6


def cycle_start(k):
    return START_NS + k * PERIOD_NS


def clock_rise(k):
    return cycle_start(k) + RISE_AT_NS


def end_ns():
    return cycle_start(CYCLES) + TAIL_NS


def probe_end_ns():
    return cycle_start(max(PROBED.values()) + 1)


def _ns(value):
    return f"{round(value, 6):g}n"


def edges(start, moves):
    """PWL (time ns, level) points of a 0/1 wave from its start level and (50% time, level) moves."""
    ramp = ramp_ns()
    points, level = [(0.0, start)], start
    for middle, new in moves:
        if new == level:
            continue
        points += [(middle - ramp / 2, level), (middle + ramp / 2, new)]
        level = new
    return points


def clock_moves():
    moves = []
    for k in range(CYCLES):
        moves += [(clock_rise(k), 1), (cycle_start(k) + FALL_AT_NS, 0)]
    return moves


def data_moves(setups=None, setup_range=SETUP_RANGE_NS):
    """(50% time ns, level) of D; setups gives the probed edges' setup (ns), default the bracket's middle."""
    middle = sum(setup_range) / 2
    setups = setups or {edge: middle for edge in PROBED}
    probed = {k: edge for edge, k in PROBED.items()}
    moves, level = [], 0
    for k, new in enumerate(D_LEVELS):
        if new == level:
            continue
        at = clock_rise(k) - setups[probed[k]] if k in probed else cycle_start(k) + D_AT_NS
        moves.append((at, new))
        level = new
    return moves


def pwl(points, scale="{vdd}"):
    words = [f"{_ns(t) if t else 0} {scale if level else 0}" for t, level in points]
    return f"PWL({' '.join(words)})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def circuit(benched, setups=None):
    """The flop on its own supply, fed through a zero-volt source on CLK, and its loads."""
    key, cell = benched.key, benched.cell
    lines = [f"* {cell}",
             f"Vcell_{key} cell_{key} 0 {{vdd}}",
             f"Vclk_{key} clk clk_{key} 0",
             f"Vd_{key} unit_{key} 0 {pwl(edges(0, data_moves(setups)), '1')}",
             f"Ed_{key} d_{key} 0 unit_{key} 0 {{vdd}}",
             instance(f"X{key}", cell, benched.nets(f"clk_{key}", f"d_{key}", "reset_b", f"q_{key}",
                                                    f"qn_{key}", f"cell_{key}"))]
    for output in ("q", "qn"):
        for index in range(1, LOADS + 1):
            lines.append(instance(f"Xload{index}_{output}_{key}", LOAD,
                                  {"A": f"{output}_{key}", "Y": f"load{index}_{output}_{key}", "VPWR": "vdd",
                                   "VGND": "0"}))
    return lines


FIGURES_TEXT = """\
* {cell}
let cq_rise = -1
let cq_fall = -1
let cqn_rise = -1
let cqn_fall = -1
meas tran cq_rise trig v(clk) val=$&half rise=1 td=$&first targ v(q_{key}) val=$&half rise=1 td=$&first
meas tran cqn_fall trig v(clk) val=$&half rise=1 td=$&first targ v(qn_{key}) val=$&half fall=1 td=$&first
meas tran cq_fall trig v(clk) val=$&half rise=1 td=$&second targ v(q_{key}) val=$&half fall=1 td=$&second
meas tran cqn_rise trig v(clk) val=$&half rise=1 td=$&second targ v(qn_{key}) val=$&half rise=1 td=$&second
foreach name cq_rise cq_fall cqn_rise cqn_fall
  let value = {{$name}}
  if value le 0 or value ge period
    let missed = missed + 1
    echo "missed: {key} $name found no edge in its cycle"
  end
end
meas tran cap_rise integ i(vclk_{key}) from=$&cap_rise_from to=$&cap_rise_to
meas tran cap_fall integ i(vclk_{key}) from=$&cap_fall_from to=$&cap_fall_to
meas tran energy_steady integ i(vcell_{key}) from=$&steady_from to=$&steady_to
meas tran energy_toggle integ i(vcell_{key}) from=$&toggle_from to=$&toggle_to
{levels}let value = cq_rise*1e12
echo "{key}_cq_rise_ps = $&value"
let value = cq_fall*1e12
echo "{key}_cq_fall_ps = $&value"
let value = cqn_rise*1e12
echo "{key}_cqn_rise_ps = $&value"
let value = cqn_fall*1e12
echo "{key}_cqn_fall_ps = $&value"
let value = -energy_steady*supply/{steady_edges}*1e15
echo "{key}_energy_steady_fj = $&value"
let value = -energy_toggle*supply/{toggle_edges}*1e15
echo "{key}_energy_toggle_fj = $&value"
let value = (cap_rise - cap_fall)/(2*supply)*1e15
echo "{key}_clk_cap_ff = $&value"
"""

PROBE_TEXT = """\
meas tran settled_q trig v(clk) val=$&half rise=1 td=$&{settled_from} targ v(q_{key}) val=$&half {q_way}=1 td=$&{settled_from}
meas tran settled_qn trig v(clk) val=$&half rise=1 td=$&{settled_from} targ v(qn_{key}) val=$&half {qn_way}=1 td=$&{settled_from}
let late_q = {edge_at} + {push_out:g}*settled_q
let late_qn = {edge_at} + {push_out:g}*settled_qn
meas tran late_q find v(q_{key}) at=$&late_q
meas tran late_qn find v(qn_{key}) at=$&late_qn
meas tran end_q find v(q_{key}) at={judge_at}
meas tran end_qn find v(qn_{key}) at={judge_at}
let pass = (late_q {q_side} half) * (late_qn {qn_side} half) * (abs(end_q - {q_rail}) le {rail_share:g}*supply) * (abs(end_qn - {qn_rail}) le {rail_share:g}*supply)
if pass
  set high_{key}_{edge} = "$try_{key}_{edge}"
  let count = $passes_{key}_{edge} + 1
  set passes_{key}_{edge} = "$&count"
else
  set low_{key}_{edge} = "$try_{key}_{edge}"
end
"""


def level_checks(key):
    """Q and its inverse at their rails at the end of every cycle that no probe decides."""
    return LEVELS_TEXT.format(key=key, judged=sum(level is not None for level in Q_LEVELS))


LEVELS_TEXT = """\
let k = 0
repeat {judged}
  let at = judge_at[$&k]
  let wanted = judge_q[$&k]
  meas tran level find v(q_{key}) at=$&at
  if abs(level - wanted*supply) gt rail
    let wrong = wrong + 1
    echo "wrong: {key} q at $&level V before $&at s"
  end
  meas tran level find v(qn_{key}) at=$&at
  if abs(level - (1 - wanted)*supply) gt rail
    let wrong = wrong + 1
    echo "wrong: {key} qn at $&level V before $&at s"
  end
  let k = k + 1
end
"""


def probe_text(key, edge):
    """Pass or fail of one probed capture, and the bracket's new end."""
    k = PROBED[edge]
    rising = edge == "rise"
    settled = SETTLED[0] if rising else SETTLED[1]
    return PROBE_TEXT.format(
        key=key, edge=edge, settled_from=f"settled_{settled}", q_way="rise" if rising else "fall",
        qn_way="fall" if rising else "rise", edge_at=f"{clock_rise(k) * 1e-9:.9g}", push_out=PUSH_OUT,
        q_side="gt" if rising else "lt", qn_side="lt" if rising else "gt",
        judge_at=f"{(cycle_start(k + 1) - JUDGE_BEFORE_NS) * 1e-9:.9g}",
        q_rail="supply" if rising else "0", qn_rail="0" if rising else "supply", rail_share=RAIL_SHARE)


def alter_data(key, setups):
    """An alter line of the D source of key from the setups held in the control variables."""
    ramp = ramp_ns()
    probed = {k: edge for edge, k in PROBED.items()}
    words, level = ["0 0"], 0
    for k, new in enumerate(D_LEVELS):
        if new == level:
            continue
        if k in probed:
            middle = f"({clock_rise(k) * 1e-9:.9g} - ({setups[probed[k]]}))"
            name = f"at_{key}_{probed[k]}"
            yield f"let {name}_start = {middle} - {ramp / 2 * 1e-9:.9g}"
            yield f"let {name}_end = {middle} + {ramp / 2 * 1e-9:.9g}"
            words.append(f"$&{name}_start {level} $&{name}_end {new}")
        else:
            middle = cycle_start(k) + D_AT_NS
            words.append(f"{(middle - ramp / 2) * 1e-9:.9g} {level} {(middle + ramp / 2) * 1e-9:.9g} {new}")
        level = new
    yield f"alter @vd_{key}[pwl] = [ {' '.join(words)} ]"


def deck(keys=None, step_ps=MAX_STEP_PS, steps=SETUP_STEPS, setup_range=SETUP_RANGE_NS):
    """The flop bench of the cells of keys (default: every benched cell) in one ngspice run."""
    keys = keys or benched()
    chosen = [CELLS[key] for key in keys]
    low, high = (value * 1e-9 for value in setup_range)
    middle = sum(setup_range) / 2
    ramp = ramp_ns()
    lines = ["Flop bench of DFFR_X1 against the kit's dfrbp_1",
             "* " + "-" * 78,
             "* flop.sp    Clock-to-Q, setup, energy and CLK capacitance of flip-flops",
             "* " + "-" * 78,
             "* Generated by python3 -m ignis.flop deck from ignis/flop.py.",
             "",
             f"* Every source is an ideal ramp of {SLEW_PS:g} ps from 20% to 80%. Each flop has a supply",
             f"* of its own, and Q and its inverse output each drive the A inputs of {LOADS}",
             "* INV_X1 on the common supply. CLK reaches each flop through a zero-volt",
             "* source, which carries the charge of its CLK pin. RESET_B is low until",
             f"* {RESET_AT_NS:g} ns and then stays high.",
             "*",
             f"* Cycles are {PERIOD_NS:g} ns long from {START_NS:g} ns. D moves {D_AT_NS:g} ns into a cycle, and CLK",
             f"* rises {RISE_AT_NS:g} ns and falls {FALL_AT_NS:g} ns into it. D at the end of each cycle:",
             "*",
             "*   cycle  " + " ".join(f"{k:>2}" for k in range(CYCLES)),
             "*   D      " + " ".join(f"{level:>2}" for level in D_LEVELS),
             "*",
             f"* Cycles {SETTLED[0]} and {SETTLED[1]} give the clock-to-Q of a 1 and a 0 set up 1 ns ahead.",
             f"* Cycles {PROBED['rise']} and {PROBED['fall']} are setup probes, in which D moves the setup under",
             "* test ahead of the clock, and the cycle after each stores a known value.",
             f"* D is held low over cycles {STEADY[0]} to {STEADY[-1]} and toggles in cycles {TOGGLED[0]} to {TOGGLED[-1]}.",
             "",
             "* ------------------------------------------------------------------------------",
             "* Stimulus",
             "* ------------------------------------------------------------------------------",
             "",
             "Vdd vdd 0 {vdd}",
             f"Vclk clk 0 {pwl(edges(0, clock_moves()))}",
             f"Vreset reset_b 0 {pwl(edges(0, [(RESET_AT_NS, 1)]))}",
             "",
             "* ------------------------------------------------------------------------------",
             "* Cells",
             "* ------------------------------------------------------------------------------"]
    for benched_cell in chosen:
        lines += [""] + circuit(benched_cell, {edge: middle for edge in PROBED})

    saved = ["v(vdd)", "v(clk)"]
    for benched_cell in chosen:
        key = benched_cell.key
        saved += [f"v(q_{key})", f"v(qn_{key})", f"vclk_{key}#branch", f"vcell_{key}#branch"]

    def at(value):
        return f"{value * 1e-9:.9g}"

    stop, probe_stop = end_ns(), probe_end_ns()
    lines += ["",
              "* ------------------------------------------------------------------------------",
              "* Clock-to-Q, setup, energy and CLK capacitance",
              "* ------------------------------------------------------------------------------",
              "",
              "* Clock-to-Q runs from CLK's 50% crossing to the output's, named by the",
              "* output's edge, in cycles 0 and 1.",
              "*",
              "* Setup is the least time from D's 50% crossing to CLK's at which Q and its",
              "* inverse cross 50% no later than 1.1 times their clock-to-Q of the same",
              "* edge in cycles 0 and 1, and are within 10% of VDD of their rails as the",
              f"* cycle ends. It is bisected over {setup_range[0]:g} ns to {setup_range[1]:g} ns in {steps} steps, every",
              "* search of a step in one transient, and the passing end is printed. A",
              "* search in which every probe passes or every probe fails has missed.",
              "*",
              "* The energy per clock edge is the energy that the flop's own supply gives",
              f"* over {len(STEADY)} whole cycles, divided by their {2 * len(STEADY)} clock edges, with D held low",
              "* and with D toggling. CLK capacitance is the charge into CLK from a ramp",
              f"* before a clock edge's 50% point to {CHARGE_AFTER_NS:g} ns after it, divided by VDD,",
              f"* averaged over the rise and the fall of cycle {STEADY[0]}.",
              ".control",
              "set num_threads=1"]
    for index in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[index:index + 8]))
    for key in keys:
        for edge in PROBED:
            lines += [f"set low_{key}_{edge} = \"{low:.9g}\"", f"set high_{key}_{edge} = \"{high:.9g}\"",
                      f"set passes_{key}_{edge} = \"0\""]
    lines += ["set step = \"0\"",
              f"repeat {steps}",
              "  if $step gt 0"]
    for key in keys:
        for edge in PROBED:
            lines += [f"    let try = ($low_{key}_{edge} + $high_{key}_{edge})/2",
                      f"    set try_{key}_{edge} = \"$&try\""]
        lines += ["    " + line for line in alter_data(key, {edge: f"$try_{key}_{edge}" for edge in PROBED})]
    lines += [f"    tran {step_ps:g}p {_ns(probe_stop)} 0 {step_ps:g}p",
              "  else"]
    for key in keys:
        for edge in PROBED:
            lines.append(f"    set try_{key}_{edge} = \"{(low + high) / 2:.9g}\"")
    lines += [f"    tran {step_ps:g}p {_ns(stop)} 0 {step_ps:g}p",
              "  end",
              "  let supply = v(vdd)[0]",
              "  let half = supply/2",
              f"  let period = {PERIOD_NS * 1e-9:.9g}"]
    for k in SETTLED:
        lines.append(f"  let settled_{k} = {at(cycle_start(k))}")
    for key in keys:
        for edge in PROBED:
            lines += ["  " + line for line in probe_text(key, edge).splitlines()]

    # the whole transient of the first step gives every other figure
    first, second = cycle_start(SETTLED[0]), cycle_start(SETTLED[1])
    rise, fall = clock_rise(STEADY[0]), cycle_start(STEADY[0]) + FALL_AT_NS
    lines += ["  if $step eq 0",
              f"    let first = {at(first)}",
              f"    let second = {at(second)}",
              f"    let cap_rise_from = {at(rise - ramp)}",
              f"    let cap_rise_to = {at(rise + CHARGE_AFTER_NS)}",
              f"    let cap_fall_from = {at(fall - ramp)}",
              f"    let cap_fall_to = {at(fall + CHARGE_AFTER_NS)}",
              f"    let steady_from = {at(cycle_start(STEADY[0]))}",
              f"    let steady_to = {at(cycle_start(STEADY[-1] + 1))}",
              f"    let toggle_from = {at(cycle_start(TOGGLED[0]))}",
              f"    let toggle_to = {at(cycle_start(TOGGLED[-1] + 1))}",
              "    let missed = 0",
              "    let wrong = 0",
              f"    let rail = {RAIL_SHARE:g}*supply"]
    judged = [k for k, level in enumerate(Q_LEVELS) if level is not None]
    lines += ["    compose judge_at values " + " ".join(f"{(cycle_start(k + 1) - JUDGE_BEFORE_NS) * 1e-9:.9g}"
                                                      for k in judged),
              "    compose judge_q values " + " ".join(str(Q_LEVELS[k]) for k in judged)]
    for benched_cell in chosen:
        text = FIGURES_TEXT.format(cell=benched_cell.cell, key=benched_cell.key, levels=level_checks(benched_cell.key),
                                   steady_edges=2 * len(STEADY), toggle_edges=2 * len(TOGGLED))
        lines += ["    " + line if line else "" for line in text.splitlines()]
    lines += ["    if missed gt 0",
              "      echo \"error: $&missed clock-to-Q measurement(s) found no edge in their cycle\"",
              "      quit 1",
              "    end",
              "    if wrong gt 0",
              "      echo \"error: $&wrong output level(s) short of their rail at the end of a cycle\"",
              "      quit 1",
              "    end",
              "  end",
              "  let next = $step + 1",
              "  set step = \"$&next\"",
              "  destroy all",
              "end",
              "",
              "* a search whose probes all passed or all failed has missed its bracket",
              "let missed = 0"]
    for key in keys:
        for edge in PROBED:
            lines += [f"let passes = $passes_{key}_{edge}",
                      f"if passes eq 0 or passes eq {steps}",
                      "  let missed = missed + 1",
                      f"  echo \"missed: {key} setup {edge}, $&passes of {steps} probes passed\"",
                      "end",
                      f"let value = $high_{key}_{edge}*1e12",
                      f"echo \"{key}_setup_{edge}_ps = $&value\""]
    lines += ["if missed gt 0",
              "  echo \"error: $&missed setup search(es) missed their bracket\"",
              "  quit 1",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def figure_names(keys):
    return [f"{key}_{figure}" for key in keys for figure in FIGURES]


def figures(text, keys=None):
    """Printed figures of the cells of keys, with the worse edge of clock-to-Q and of setup added."""
    keys = keys or benched()
    try:
        found = parse(text, figure_names(keys))
    except CharacteriseError as error:
        raise FlopError(str(error)) from None
    for key in keys:
        for name, (one, other) in WORSE.items():
            found[f"{key}_{name}"] = worse(found[f"{key}_{one}"], found[f"{key}_{other}"])
    return found


def worse(first, second):
    return first if first >= second else second


# ------------------------------------------------------------------------------
# Running the deck outside signoff
# ------------------------------------------------------------------------------

def corner(name):
    """A corner of signoff/ignis.toml and its includes, where the fast corner is given."""
    try:
        return characterise.corner(name, CONFIG)
    except CharacteriseError as error:
        raise FlopError(str(error)) from None


def corners():
    return list(configuration_corners(CONFIG))


def header(corner_name, keys=None, folder=EXTRACTED, cells=None):
    """Models, conditions and netlists, as signoff puts them after the deck's title."""
    entry = corner(corner_name)
    lines = models(entry.process) + [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    for cell in cells or [LOAD] + [CELLS[key].cell for key in keys or benched()]:
        netlist = Path(folder) / f"{cell}.spice"
        if not netlist.is_file():
            raise FlopError(f"no netlist at {netlist}; signoff extract writes it")
        lines.append(f".include \"{netlist.resolve()}\"")
    return lines


# ------------------------------------------------------------------------------
# Cross-check against Liberty
# ------------------------------------------------------------------------------

def liberty_delay(library, cell, edge, slew, load):
    """Delay (s) of Q's edge after the rising clock, interpolated at a clock slew (s) and load (F)."""
    timing = [group for group in library.pin(cell, "Q").all("timing")
              if group.get("related_pin") == "CLK" and group.get("timing_type") == "rising_edge"]
    tables = timing[0].all(f"cell_{edge}") if len(timing) == 1 else []
    if not tables:
        raise FlopError(f"{library.path}: {cell} has no single rising_edge arc from CLK to Q with a cell_{edge} table")
    table = library.table(tables[0])
    return table.at(slew / library.time_unit, load / library.capacitance_unit) * library.time_unit


def off_liberty(found, library, tolerance, key="dffr", cell="DFFR_X1"):
    """Edges of Q whose bench clock-to-Q is more than tolerance off Liberty at the bench's slew and load."""
    load = LOADS * library.capacitance(LOAD, "A")
    faults = []
    for edge in ("rise", "fall"):
        bench = found[f"{key}_cq_{edge}_ps"]
        tabled = liberty_delay(library, cell, edge, SLEW_PS * 1e-12, load) * 1e12
        if abs(bench - tabled) > tolerance * tabled:
            faults.append(f"{edge}: bench {bench:.1f} ps, Liberty {tabled:.1f} ps")
    return faults


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

COLUMNS = ["corner", "cell", "cq_ps", *FIGURES[:4], "setup_ps", *FIGURES[4:], "area_um2"]


def corner_logs(runs, read, deck=DECK):
    """{corner: figures} read by read(text) from signoff's run.log of the bench at every corner."""
    found = {}
    for name in corners():
        log = Path(runs) / name / "run.log"
        if not log.is_file():
            raise FlopError(f"no bench run at {log}; signoff sim signoff/ignis.toml flop writes it")
        check_run(log.parent, corner(name), deck)
        try:
            found[name] = read(log.read_text())
        except ReferenceError as error:
            raise FlopError(f"{log}: {error}") from None
    return found


def record(runs=RUNS, out=RESULTS, run=None, lef_folder=ROOT / "lef"):
    """Write the figures of signoff's bench runs at every corner, with each cell's area, to the results file."""
    keys = benched()
    areas = {key: area(CELLS[key].cell, lef_folder) for key in keys}
    rows = []
    for name, values in corner_logs(runs, lambda text: figures(text, keys)).items():
        for key in keys:
            row = {"corner": name, "cell": CELLS[key].cell, "area_um2": areas[key]}
            row.update({column: values[f"{key}_{column}"] for column in COLUMNS[2:-1]})
            rows.append(row)
    run = run or run_line(written=("doc/flop.csv", "doc/datasheet/"))
    return write_results(out, "Flop bench figures of DFFR_X1 and the kit's dfrbp_1", "python3 -m ignis.flop record",
                         "benches/flop.sp", run, COLUMNS, rows)


def results(path=RESULTS):
    return read_results(path, COLUMNS, "flop bench figures", "python3 -m ignis.flop record")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    return command(argv, "flop", deck, record, RUNS, RESULTS)


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------------------
# Cross-check of energy: C V^2 of the switched nets
# ------------------------------------------------------------------------------

CLOCK_NETS = ("clkn", "clkp")                       # charged once a cycle whatever D does
DATA_NETS = ("mb", "mf", "s", "sb", "sf", "Q", "QN")  # charged once every two cycles as D toggles


def switched_energy(corner_name, folder, netlists=EXTRACTED):
    """(D steady, D toggling) energy per clock edge (J) of DFFR_X1 in the bench from its counted capacitance.

    M is left out because D's source charges it through the input gate, and
    the load inputs on Q and QN are added to those nets.
    """
    from .reference import calibration_deck, net_capacitance, read_netlist, run, units_from
    entry = corner(corner_name)
    cell = read_netlist(Path(netlists) / "DFFR_X1.spice", "DFFR_X1")
    load = read_netlist(Path(netlists) / f"{LOAD}.spice", LOAD)
    named = sorted({device.model for device in cell.devices + load.devices})
    text, names = calibration_deck(named, entry.vdd)
    lines = models(entry.process) + [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    title, body = text.split("\n", 1)
    try:
        units = units_from(parse(run("\n".join([title] + lines + [body]), Path(folder) / "units"), names), named)
    except CharacteriseError as error:
        raise FlopError(str(error)) from None
    capacitance = {net: net_capacitance(cell, net, units) for net in CLOCK_NETS + DATA_NETS}
    for output in ("Q", "QN"):
        capacitance[output] += LOADS * net_capacitance(load, "A", units)
    square = entry.vdd ** 2
    clock = sum(capacitance[net] for net in CLOCK_NETS) * square
    data = sum(capacitance[net] for net in DATA_NETS) * square / 2
    return clock / 2, (clock + data) / 2


# ------------------------------------------------------------------------------
# Cross-check of setup: one transient at given setups
# ------------------------------------------------------------------------------

def check_deck(keys, setups, step_ps=MAX_STEP_PS):
    """One transient of the probed cycles with D at setups ({edge: ns}).

    For each output of each probed edge it prints the settled clock-to-output
    delay, the probed one (-1 where the output never crossed) and the level as
    the cycle ends, so the verdict is taken apart from the bench's own.
    """
    chosen = [CELLS[key] for key in keys]
    lines = ["Setup check of the flop bench's cells", "", "Vdd vdd 0 {vdd}",
             f"Vclk clk 0 {pwl(edges(0, clock_moves()))}",
             f"Vreset reset_b 0 {pwl(edges(0, [(RESET_AT_NS, 1)]))}"]
    for benched_cell in chosen:
        lines += [""] + circuit(benched_cell, setups)
    lines += ["", ".control", "set num_threads=1",
              f"tran {step_ps:g}p {_ns(probe_end_ns())} 0 {step_ps:g}p",
              "let half = v(vdd)[0]/2"]
    for key in keys:
        for edge, k in PROBED.items():
            settled = SETTLED[0] if edge == "rise" else SETTLED[1]
            for output in ("q", "qn"):
                way = "rise" if (edge == "rise") == (output == "q") else "fall"
                name = f"{key}_{edge}_{output}"
                for label, cycle in (("settled", settled), ("probed", k)):
                    start = f"{cycle_start(cycle) * 1e-9:.9g}"
                    lines += [f"let delay = -1",
                              f"meas tran delay trig v(clk) val=$&half rise=1 td={start} "
                              f"targ v({output}_{key}) val=$&half {way}=1 td={start}",
                              "if delay gt " + f"{PERIOD_NS * 1e-9:.9g}", "  let delay = -1", "end",
                              f"echo \"{name}_{label} = $&delay\""]
                lines += [f"meas tran level find v({output}_{key}) at={(cycle_start(k + 1) - JUDGE_BEFORE_NS) * 1e-9:.9g}",
                          f"echo \"{name}_end = $&level\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_names(keys):
    return [f"{key}_{edge}_{output}_{what}" for key in keys for edge in PROBED for output in ("q", "qn")
            for what in ("settled", "probed", "end")]


def captured(values, key, edge, vdd):
    """Whether a check transient captured the probed edge by the bench's rule, judged here from its raw figures."""
    for output in ("q", "qn"):
        high = (edge == "rise") == (output == "q")
        settled, probed = values[f"{key}_{edge}_{output}_settled"], values[f"{key}_{edge}_{output}_probed"]
        if settled <= 0:
            raise FlopError(f"{key}: no settled {output} edge before the {edge} probe")
        level = values[f"{key}_{edge}_{output}_end"] / vdd
        if probed <= 0 or probed > PUSH_OUT * settled or abs(level - high) > RAIL_SHARE:
            return False
    return True
