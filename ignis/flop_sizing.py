# ------------------------------------------------------------------------------
# flop_sizing.py    Clock-to-Q and setup sweep of DFFR_X1
# ------------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl
from .buffer_sizing import instance, run_line, sweep_rows
from .characterise import MODELS, CharacteriseError, check_errors, corner, errors, parse, schematic_netlist

CELL = "DFFR_X1"
LOAD = "INV_X1"
LOADS = 4
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")

# Device groups and their (nfet, pfet) widths in um
GROUPS = {
    "clock":  (("MN1", "MN2"), ("MP1", "MP2")),
    "input":  (("MN3",), ("MP3",)),
    "driver": (("MN4", "MN5", "MN8"), ("MP4", "MP5", "MP8")),
    "output": (("MN9", "MN13", "MN14"), ("MP9", "MP13", "MP14")),
}
LEVELS = {
    "clock":  ((0.42, 0.65), (0.65, 1.0)),
    "input":  ((0.42, 0.42), (0.55, 0.65), (0.81, 1.0)),
    "driver": ((0.55, 0.65), (0.65, 0.84), (0.81, 1.0)),
    "output": ((0.65, 1.0), (0.81, 1.415)),
}

# Bench timing in ns
SLEW_NS = 0.05              # 20% to 80% of every ideal ramp
RESET_END_NS = 0.3
D_EARLY_NS = 0.5
FIRST_EDGE_NS = 2.0
CLOCK_FALL_NS = 3.0
SECOND_EDGE_NS = 4.0
STOP_NS = 5.2
MAX_STEP_PS = 10.0

# Setup search
PASSING_NS = 0.4            # a setup this long captures at every point
FAILING_NS = -0.1           # and this short captures at none
STEPS = 9
PUSH_OUT = 1.1              # clock-to-Q may grow this much before a capture counts as failed
SETTLED_SHARE = 0.1

EDGES = ("r", "f")          # capture of 1 at the first edge, of 0 at the second
RESULTS = ROOT / "doc" / "sizing" / "DFFR_X1.tsv"
WORK = ROOT / "build" / "sizing" / "DFFR_X1"
FIGURES = ("cq_ps", "cqn_ps", "setup_ps")
COLUMNS = ["point"] + list(GROUPS) + [f"{figure}_{name}" for name in CORNERS for figure in FIGURES]
RULE = "-" * 78


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    levels: tuple           # index into LEVELS for each group, in the order of GROUPS

    def widths(self):
        found = {}
        for group, level in zip(GROUPS, self.levels):
            n_w, p_w = LEVELS[group][level]
            for side, width in zip(GROUPS[group], (n_w, p_w)):
                found.update({device: width for device in side})
        return found

    def label(self):
        return " / ".join(f"{n:g}/{p:g}" for n, p in (LEVELS[group][level] for group, level in zip(GROUPS, self.levels)))


@dataclass(frozen=True)
class Figures:
    cq: float               # worse of Q rise and fall after the clock, ps
    cqn: float              # worse of QN rise and fall, ps
    setup: float            # worse of the setups for a 1 and for a 0, ps

    @property
    def total(self):
        return max(self.cq, self.cqn) + self.setup


def points():
    return [Point(index, levels) for index, levels in enumerate(itertools.product(*(range(len(LEVELS[g])) for g in GROUPS)))]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def variant(schematic, point):
    """The flip-flop's subcircuit renamed for the point, with its groups at the point's widths."""
    text = schematic_netlist(schematic)
    for device, width in point.widths().items():
        text, count = re.subn(rf"^(X{device} .* w=)\S+", rf"\g<1>{width:g}", text, flags=re.M)
        if count != 1:
            raise SweepError(f"{schematic.name}: {device} found {count} times in its netlist")
    return text.replace(f"subckt {schematic.name} ", f"subckt {schematic.name}_{point.index} ") \
               .replace(f".ends {schematic.name}", f".ends {schematic.name}_{point.index}")


def ramp_ns():
    return SLEW_NS / 0.6


def header(corner_name, title):
    the_corner = corner(corner_name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    models = Path(pdk) / MODELS
    if not models.is_file():
        raise SweepError(f"no models at {models}")
    vdd = the_corner.vdd
    return the_corner, [f"* {title}, written by ignis.flop_sizing",
                        f".lib \"{models}\" {the_corner.process}",
                        f".temp {the_corner.temp:g}",
                        f".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol={vdd * 1e-9:.4g}",
                        ""]


def pwl(events, vdd):
    """A source's PWL text from (start ns, level) steps, each a ramp from the level before."""
    ramp, words, level = ramp_ns(), ["0", "0"], 0
    for start, new in events:
        words += [f"{start:.6g}n", f"{level * vdd:g}", f"{start + ramp:.6g}n", f"{new * vdd:g}"]
        level = new
    return f"PWL({' '.join(words)})"


def deck(corner_name, point, schematics=None, max_step_ps=None):
    """One session for one point: its clock-to-Q, then a bisection of each setup.

    Two copies of the flip-flop run side by side, one capturing a 1 at the first
    edge and one a 0 at the second. A trial passes when Q and QN cross half VDD
    no later than PUSH_OUT times their settled delay and end at their rails.
    Every trial alters the D sources in place, so the models load once.
    """
    schematics = schematics or {name: cdl.read(name) for name in (CELL, LOAD)}
    flop, load = schematics[CELL], schematics[LOAD]
    the_corner, lines = header(corner_name, f"{CELL} point {point.index} at {corner_name}")
    vdd, ramp = the_corner.vdd, ramp_ns() * 1e-9
    step = f"{max_step_ps or MAX_STEP_PS:g}p"
    first, second, stop = FIRST_EDGE_NS * 1e-9, SECOND_EDGE_NS * 1e-9, STOP_NS * 1e-9
    early = D_EARLY_NS * 1e-9
    lines += [schematic_netlist(load), variant(flop, point),
              f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0",
              f"Vclk clk 0 {pwl([(FIRST_EDGE_NS, 1), (CLOCK_FALL_NS, 0), (SECOND_EDGE_NS, 1)], vdd)}",
              f"Vreset reset_b 0 {pwl([(RESET_END_NS, 1)], vdd)}",
              f"Vdr dr 0 {pwl([(FIRST_EDGE_NS - PASSING_NS, 1)], vdd)}",
              f"Vdf df 0 {pwl([(D_EARLY_NS, 1), (SECOND_EDGE_NS - PASSING_NS, 0)], vdd)}"]
    for edge in EDGES:
        lines.append(instance(f"Xflop{edge}", flop, {"CLK": "clk", "D": f"d{edge}", "RESET_B": "reset_b",
                                                     "Q": f"q{edge}", "QN": f"qn{edge}"}, f"{CELL}_{point.index}"))
        for output in ("q", "qn"):
            lines += [instance(f"Xload{edge}{output}{j}", load, {"A": f"{output}{edge}", "Y": f"y{edge}{output}{j}"})
                      for j in range(LOADS)]

    half, tolerance = f"{vdd / 2:g}", f"{SETTLED_SHARE * vdd:g}"
    end = f"{stop - 1e-11:.9g}"
    tran = f"tran {step} {stop:.9g} 0 {step}"
    clock_half = {"r": first + ramp / 2, "f": second + ramp / 2}
    # output: its way through half VDD, the clock edge that starts it, the capture
    ways = {"qr": ("RISE", 1, "r"), "qnr": ("FALL", 1, "r"), "qf": ("FALL", 2, "f"), "qnf": ("RISE", 2, "f")}

    # settled delays at the long end
    lines += ["", ".control", "set num_threads=1", tran]
    for name, (way, clock, edge) in ways.items():
        lines += [f"meas tran d_{name} TRIG v(clk) VAL={half} RISE={clock} TARG v({name}) VAL={half} {way}=1",
                  f"meas tran e_{name} FIND v({name}) AT={end}",
                  f"echo \"{point.index}.{name}.delay = $&d_{name}\"",
                  f"echo \"{point.index}.{name}.end = $&e_{name}\"",
                  f"let late = {clock_half[edge]:.9g} + {PUSH_OUT:g} * d_{name}",
                  f"set late_{name} = \"$&late\""]
    lines += ["destroy all"]
    for edge in EDGES:
        lines += [f"set high_{edge} = \"{PASSING_NS * 1e-9:.9g}\"", f"set low_{edge} = \"{FAILING_NS * 1e-9:.9g}\""]

    def trial(values):
        block = []
        for edge in EDGES:
            block += [f"let setup_{edge} = {values[edge]}", f"set try_{edge} = \"$&setup_{edge}\""]
        block += [f"let start = {first:.9g} - setup_r", f"let finish = start + {ramp:.9g}",
                  f"alter @vdr[pwl] = [ 0 0 $&start 0 $&finish {vdd:g} ]",
                  f"let start = {second:.9g} - setup_f", f"let finish = start + {ramp:.9g}",
                  f"alter @vdf[pwl] = [ 0 0 {early:.9g} 0 {early + ramp:.9g} {vdd:g} $&start {vdd:g} $&finish 0 ]",
                  tran]
        for name in ways:
            block += [f"meas tran l_{name} FIND v({name}) AT=$late_{name}", f"meas tran e_{name} FIND v({name}) AT={end}"]
        block += [f"let pass_r = (l_qr gt {half}) * (l_qnr lt {half}) * (abs(e_qr - {vdd:g}) le {tolerance})"
                  f" * (abs(e_qnr) le {tolerance})",
                  f"let pass_f = (l_qf lt {half}) * (l_qnf gt {half}) * (abs(e_qf) le {tolerance})"
                  f" * (abs(e_qnf - {vdd:g}) le {tolerance})"]
        return block

    # the short end must fail for both captures
    lines += trial({edge: f"{FAILING_NS * 1e-9:.9g}" for edge in EDGES})
    lines += [f"echo \"{point.index}.short_r = $&pass_r\"", f"echo \"{point.index}.short_f = $&pass_f\"", "destroy all"]
    for _ in range(STEPS):
        lines += trial({edge: f"($high_{edge} + $low_{edge}) / 2" for edge in EDGES})
        for edge in EDGES:
            lines += [f"if pass_{edge}", f"set high_{edge} = \"$try_{edge}\"", "else",
                      f"set low_{edge} = \"$try_{edge}\"", "end"]
        lines.append("destroy all")
    lines += [f"echo \"{point.index}.setup_r = $high_r\"", f"echo \"{point.index}.setup_f = $high_f\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def expected(point):
    k = point.index
    return ([f"{k}.{name}.{what}" for name in ("qr", "qnr", "qf", "qnf") for what in ("delay", "end")]
            + [f"{k}.short_r", f"{k}.short_f", f"{k}.setup_r", f"{k}.setup_f"])


# ------------------------------------------------------------------------------
# Results of one session
# ------------------------------------------------------------------------------

def figures(text, point, vdd):
    """Figures of one point from its session; a missing or garbled figure, or a bracket that misses, fails."""
    try:
        values = parse(text, expected(point))
    except CharacteriseError as error:
        raise SweepError(str(error)) from None
    k = point.index
    for name, level in (("qr", vdd), ("qnr", 0.0), ("qf", 0.0), ("qnf", vdd)):
        if abs(values[f"{k}.{name}.end"] - level) > SETTLED_SHARE * vdd:
            raise SweepError(f"point {k}: no capture at a setup of {PASSING_NS:g} ns "
                             f"({name} ends at {values[f'{k}.{name}.end']:.3g} V)")
    delays = {name: values[f"{k}.{name}.delay"] * 1e12 for name in ("qr", "qnr", "qf", "qnf")}
    if min(delays.values()) <= 0:
        raise SweepError(f"point {k}: a clock-to-output delay is not positive")
    for edge in EDGES:
        if values[f"{k}.short_{edge}"] != 0:
            raise SweepError(f"point {k}: a capture at {FAILING_NS:g} ns passes, so the setup lies outside the bracket")
    setups = [values[f"{k}.setup_{edge}"] * 1e12 for edge in EDGES]
    if any(not FAILING_NS * 1000 < setup <= PASSING_NS * 1000 for setup in setups):
        raise SweepError(f"point {k}: a setup of {max(setups):.1f} ps lies outside the bracket")
    return Figures(cq=max(delays["qr"], delays["qf"]), cqn=max(delays["qnr"], delays["qnf"]), setup=max(setups))


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

def scores(found):
    """{point: score}: at each corner a point's clock-to-Q plus setup over the least of any point, the greater of the corners.

    found is {corner: {point: Figures}}, and every corner must hold the same points.
    """
    if not found:
        raise SweepError("no corner to pick from")
    corners = list(found)
    keys = set(found[corners[0]])
    if not keys:
        raise SweepError(f"no point at {corners[0]}")
    for name in corners[1:]:
        if set(found[name]) != keys:
            raise SweepError(f"the points at {name} differ from those at {corners[0]}")
    least = {name: min(figures.total for figures in found[name].values()) for name in corners}
    return {key: max(found[name][key].total / least[name] for name in corners) for key in keys}


def pick(found, areas):
    """The point of least score; a tie within 0.5% goes to the least total width, then the lower index."""
    score = scores(found)
    best = min(score.values())
    tied = [key for key in score if score[key] <= best * 1.005]
    return min(tied, key=lambda key: (areas[key], key))


def total_width(point):
    return round(sum(point.widths().values()), 3)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def _ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, capture_output=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode:
        raise SweepError(f"ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    if errors(output):
        try:
            check_errors(output, folder)
        except CharacteriseError as error:
            raise SweepError(str(error)) from None
    return output


def simulate_point(corner_name, point, folder=WORK, max_step_ps=None):
    folder = Path(folder) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    text = _ngspice(folder, f"point{point.index}", deck(corner_name, point, max_step_ps=max_step_ps))
    return figures(text, point, corner(corner_name).vdd)


def simulate(sweep, folder=WORK, workers=2):
    """{corner: {point index: Figures}}, one ngspice session a point and corner, two at a time."""
    tasks = [(name, point) for name in CORNERS for point in sweep]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda task: simulate_point(*task, folder), tasks))
    found = {name: {} for name in CORNERS}
    for (name, point), result in zip(tasks, results):
        found[name][point.index] = result
    return found


# ------------------------------------------------------------------------------
# Functional check
# ------------------------------------------------------------------------------

# (time ns, Q) after each step of the sequence below; QN is its complement.
FUNCTION_CHECKS = ((0.9, 0), (3.5, 1), (7.5, 0), (10.7, 1), (11.5, 0), (11.9, 0),
                   (15.5, 1), (17.4, 0), (17.9, 0), (19.5, 1))


def function_deck(corner_name, schematics=None):
    """Capture of 1 and 0, reset while CLK is high and while it is low, on the schematic as it stands."""
    schematics = schematics or {name: cdl.read(name) for name in (CELL, LOAD)}
    flop, load = schematics[CELL], schematics[LOAD]
    the_corner, lines = header(corner_name, f"{CELL} function at {corner_name}")
    vdd = the_corner.vdd
    # Clock of 4 ns period rising at 2 ns; D changes 1 ns after each rising edge.
    clock = []
    for start in range(2, 22, 4):
        clock += [(start, 1), (start + 2, 0)]
    data = [(0.5, 1), (5.0, 0), (9.0, 1)]
    reset = [(1.0, 1), (10.8, 0), (11.6, 1), (16.5, 0), (17.5, 1)]
    lines += [schematic_netlist(flop), schematic_netlist(load),
              f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0",
              f"Vclk clk 0 {pwl(clock, vdd)}", f"Vd d 0 {pwl(data, vdd)}", f"Vreset reset_b 0 {pwl(reset, vdd)}",
              instance("Xflop", flop, {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "Q": "q", "QN": "qn"})]
    for output in ("q", "qn"):
        lines += [instance(f"Xload{output}{j}", load, {"A": output, "Y": f"y{output}{j}"}) for j in range(LOADS)]
    lines += ["", ".control", "set num_threads=1", f"tran {MAX_STEP_PS:g}p 20n 0 {MAX_STEP_PS:g}p"]
    for n, (at, _) in enumerate(FUNCTION_CHECKS):
        for output in ("q", "qn"):
            lines += [f"meas tran m_{output}{n} FIND v({output}) AT={at:g}n", f"echo \"{output}.{n} = $&m_{output}{n}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def function_faults(text, vdd):
    """Every check whose Q or QN is not at its rail, as text; a missing or garbled level fails."""
    names = [f"{output}.{n}" for n in range(len(FUNCTION_CHECKS)) for output in ("q", "qn")]
    try:
        values = parse(text, names)
    except CharacteriseError as error:
        raise SweepError(str(error)) from None
    faults = []
    for n, (at, q) in enumerate(FUNCTION_CHECKS):
        for output, level in (("q", q), ("qn", 1 - q)):
            value = values[f"{output}.{n}"]
            if abs(value - level * vdd) > SETTLED_SHARE * vdd:
                faults.append(f"{output.upper()} at {at:g} ns is {value:.3g} V, not {level * vdd:g} V")
    return faults


def check_function(corner_name, folder=WORK):
    folder = Path(folder) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    return function_faults(_ngspice(folder, "function", function_deck(corner_name)), corner(corner_name).vdd)


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

def write_results(path, sweep, found, run):
    chosen = pick(found, {point.index: total_width(point) for point in sweep})
    lines = [f"# {RULE}", f"# {Path(path).name}    Clock-to-Q and setup sweep of {CELL}", f"# {RULE}",
             "# Generated by python3 -m ignis.flop_sizing run.",
             f"# run: {run}",
             f"# chosen: {chosen}",
             "\t".join(COLUMNS)]
    for point in sweep:
        row = [str(point.index)] + [str(level) for level in point.levels]
        for name in CORNERS:
            figures = found[name][point.index]
            row += [f"{figures.cq:.1f}", f"{figures.cqn:.1f}", f"{figures.setup:.1f}"]
        lines.append("\t".join(row))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return chosen


def read_results(path=RESULTS):
    """(run, chosen, [Point], {corner: {index: Figures}}); a missing or garbled file fails."""
    run, chosen, rows = sweep_rows(path, COLUMNS, SweepError)
    sweep, found = [], {name: {} for name in CORNERS}
    for number, line, words in rows:
        try:
            index = int(words[0])
            levels = tuple(int(word) for word in words[1:1 + len(GROUPS)])
            if any(not 0 <= level < len(LEVELS[group]) for group, level in zip(GROUPS, levels)):
                raise ValueError
            values = [float(word) for word in words[1 + len(GROUPS):]]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot read '{line}'") from None
        sweep.append(Point(index, levels))
        for n, name in enumerate(CORNERS):
            found[name][index] = Figures(*values[3 * n:3 * n + 3])
    areas = {point.index: total_width(point) for point in sweep}
    if chosen not in areas:
        raise SweepError(f"{path}: the chosen point {chosen} is not in the table")
    if pick(found, areas) != chosen:
        raise SweepError(f"{path}: the chosen point {chosen} is not the one the table gives")
    return run, chosen, sweep, found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.flop_sizing")
    parser.add_argument("what", choices=["run", "show", "function"])
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    try:
        if args.what == "function":
            failed = False
            for name in CORNERS:
                faults = check_function(name)
                print(f"{name}: {'pass' if not faults else '; '.join(faults)}")
                failed |= bool(faults)
            return 1 if failed else 0
        if args.what == "run":
            run = run_line(threads="one ngspice thread a session, two sessions at a time")
            sweep = points()
            found = simulate(sweep)
            chosen = write_results(args.out, sweep, found, run)
        else:
            run, chosen, sweep, found = read_results(args.out)
    except (SweepError, CharacteriseError, cdl.SchematicError) as error:
        print(f"flop_sizing: {error}", file=sys.stderr)
        return 1
    point = next(p for p in sweep if p.index == chosen)
    print(f"chosen point {chosen}: {point.label()} ({run})")
    for name in CORNERS:
        figures = found[name][chosen]
        print(f"  {name}: clock-to-Q {figures.cq:.1f} ps, to QN {figures.cqn:.1f} ps, setup {figures.setup:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
