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
from .buffer_sizing import instance, run_line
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


def deck(corner_name, sweep, setups, delays=None, schematics=None):
    """One transient of every point, each with a capture of 1 and of 0 at its own setup.

    setups maps (point index, edge) to the trial setup in ns. With delays None the
    run measures clock-to-Q; otherwise delays maps (index, edge) to the settled
    (Q, QN) delays in ps and the run reads each output where the push-out limit ends.
    """
    schematics = schematics or {name: cdl.read(name) for name in (CELL, LOAD)}
    flop, load = schematics[CELL], schematics[LOAD]
    the_corner, lines = header(corner_name, f"{CELL} setup sweep at {corner_name}")
    vdd = the_corner.vdd
    lines += [schematic_netlist(load)] + [variant(flop, point) for point in sweep]
    lines += [f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0",
              f"Vclk clk 0 {pwl([(FIRST_EDGE_NS, 1), (CLOCK_FALL_NS, 0), (SECOND_EDGE_NS, 1)], vdd)}",
              f"Vreset reset_b 0 {pwl([(RESET_END_NS, 1)], vdd)}"]
    for point in sweep:
        k = point.index
        rise = FIRST_EDGE_NS - setups[(k, "r")]
        fall = SECOND_EDGE_NS - setups[(k, "f")]
        lines.append(f"Vd{k}r d{k}r 0 {pwl([(rise, 1)], vdd)}")
        lines.append(f"Vd{k}f d{k}f 0 {pwl([(D_EARLY_NS, 1), (fall, 0)], vdd)}")
        for edge in EDGES:
            tag = f"{k}{edge}"
            lines.append(instance(f"Xflop{tag}", flop, {"CLK": "clk", "D": f"d{tag}", "RESET_B": "reset_b",
                                                         "Q": f"q{tag}", "QN": f"qn{tag}"}, f"{CELL}_{k}"))
            for output in ("q", "qn"):
                lines += [instance(f"Xload{tag}{output}{j}", load, {"A": f"{output}{tag}", "Y": f"y{tag}{output}{j}"})
                          for j in range(LOADS)]

    half = f"{vdd / 2:.6g}"
    clock_half = {"r": FIRST_EDGE_NS + ramp_ns() / 2, "f": SECOND_EDGE_NS + ramp_ns() / 2}
    lines += ["", ".control", "set num_threads=1", f"tran {MAX_STEP_PS:g}p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p"]
    for point in sweep:
        for edge in EDGES:
            tag = f"{point.index}{edge}"
            # Q rises at the first edge and falls at the second; QN does the opposite.
            q_way, qn_way = ("RISE", "FALL") if edge == "r" else ("FALL", "RISE")
            clock = "RISE=1" if edge == "r" else "RISE=2"
            measures = [("q_end", f"FIND v(q{tag}) AT={STOP_NS - 0.01:.6g}n"),
                        ("qn_end", f"FIND v(qn{tag}) AT={STOP_NS - 0.01:.6g}n")]
            if delays is None:
                measures += [
                    ("q", f"TRIG v(clk) VAL={half} {clock} TARG v(q{tag}) VAL={half} {q_way}=1"),
                    ("qn", f"TRIG v(clk) VAL={half} {clock} TARG v(qn{tag}) VAL={half} {qn_way}=1"),
                ]
            else:
                q_ps, qn_ps = delays[(point.index, edge)]
                for output, settled in (("q", q_ps), ("qn", qn_ps)):
                    at = clock_half[edge] + PUSH_OUT * settled / 1000
                    measures.append((f"{output}_late", f"FIND v({output}{tag}) AT={at:.6g}n"))
            for name, text in measures:
                lines += [f"meas tran m_{name} {text}", f"echo \"{tag}.{name} = $&m_{name}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected(sweep, timed):
    names = ("q_end", "qn_end") + (("q_late", "qn_late") if timed else ("q", "qn"))
    return [f"{point.index}{edge}.{name}" for point in sweep for edge in EDGES for name in names]


# ------------------------------------------------------------------------------
# Results of one run
# ------------------------------------------------------------------------------

def _levels_right(values, tag, edge, vdd):
    """Whether Q and QN end at the captured value's rails."""
    q_level, qn_level = (vdd, 0.0) if edge == "r" else (0.0, vdd)
    return (abs(values[f"{tag}.q_end"] - q_level) <= SETTLED_SHARE * vdd
            and abs(values[f"{tag}.qn_end"] - qn_level) <= SETTLED_SHARE * vdd)


def settled(text, sweep, vdd):
    """{(index, edge): (Q ps, QN ps)} from the run at the passing setup; a capture that fails here fails the sweep."""
    try:
        values = parse(text, expected(sweep, timed=False))
    except CharacteriseError as error:
        raise SweepError(str(error)) from None
    found = {}
    for point in sweep:
        for edge in EDGES:
            tag = f"{point.index}{edge}"
            if not _levels_right(values, tag, edge, vdd):
                raise SweepError(f"point {point.index}: no capture of {1 if edge == 'r' else 0} "
                                 f"at a setup of {PASSING_NS:g} ns")
            q, qn = values[f"{tag}.q"] * 1e12, values[f"{tag}.qn"] * 1e12
            if q <= 0 or qn <= 0:
                raise SweepError(f"point {point.index}: a clock-to-output delay is not positive ({q:.1f} ps, {qn:.1f} ps)")
            found[(point.index, edge)] = (q, qn)
    return found


def captures(text, sweep, vdd):
    """{(index, edge): whether the capture passed} from a trial run, within the push-out limit."""
    try:
        values = parse(text, expected(sweep, timed=True))
    except CharacteriseError as error:
        raise SweepError(str(error)) from None
    found = {}
    for point in sweep:
        for edge in EDGES:
            tag = f"{point.index}{edge}"
            q_high = values[f"{tag}.q_late"] > vdd / 2
            qn_high = values[f"{tag}.qn_late"] > vdd / 2
            in_time = (q_high and not qn_high) if edge == "r" else (qn_high and not q_high)
            found[(point.index, edge)] = in_time and _levels_right(values, tag, edge, vdd)
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def bisect(run, keys, steps=STEPS, passing=PASSING_NS, failing=FAILING_NS):
    """{key: least passing setup, ns} by bisection of every key at once.

    run(setups) gives {key: passed} for one trial of every key. The bracket's
    ends are tried first, and a key that fails at the long end or passes at the
    short end fails the search.
    """
    ends = {}
    for label, value in (("long", passing), ("short", failing)):
        result = run({key: value for key in keys})
        for key in keys:
            if key not in result:
                raise SweepError(f"{key}: no result from the trial at {value:g} ns")
        ends[label] = result
    missed = [key for key in keys if not ends["long"][key] or ends["short"][key]]
    if missed:
        raise SweepError(f"the setup of {missed[0]} lies outside {failing:g} to {passing:g} ns")
    high = {key: passing for key in keys}
    low = {key: failing for key in keys}
    for _ in range(steps):
        middle = {key: (high[key] + low[key]) / 2 for key in keys}
        result = run(middle)
        for key in keys:
            if key not in result:
                raise SweepError(f"{key}: no result from the trial at {middle[key]:g} ns")
            if result[key]:
                high[key] = middle[key]
            else:
                low[key] = middle[key]
    return high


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


def simulate(corner_name, sweep, folder=WORK):
    """{point index: Figures} at one corner."""
    folder = Path(folder) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner(corner_name).vdd
    keys = [(point.index, edge) for point in sweep for edge in EDGES]
    delays = settled(_ngspice(folder, "settled", deck(corner_name, sweep, {key: PASSING_NS for key in keys})), sweep, vdd)
    trials = iter(range(1000))

    def run(setups):
        text = _ngspice(folder, f"trial{next(trials)}", deck(corner_name, sweep, setups, delays))
        return captures(text, sweep, vdd)

    setups = bisect(run, keys)
    found = {}
    for point in sweep:
        k = point.index
        found[k] = Figures(cq=max(delays[(k, edge)][0] for edge in EDGES),
                           cqn=max(delays[(k, edge)][1] for edge in EDGES),
                           setup=max(setups[(k, edge)] for edge in EDGES) * 1000)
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
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep results at {path}")
    run = chosen = None
    sweep, found = [], {name: {} for name in CORNERS}
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("# run: "):
            run = line[len("# run: "):].strip()
        elif line.startswith("# chosen: "):
            try:
                chosen = int(line[len("# chosen: "):])
            except ValueError:
                raise SweepError(f"{path}:{number}: cannot read '{line}'") from None
        elif line.startswith("#"):
            continue
        elif not header_seen:
            if line.split("\t") != COLUMNS:
                raise SweepError(f"{path}:{number}: the columns are not {' '.join(COLUMNS)}")
            header_seen = True
        else:
            words = line.split("\t")
            try:
                if len(words) != len(COLUMNS):
                    raise ValueError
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
    if run is None or chosen is None or not header_seen or not sweep:
        raise SweepError(f"{path}: no run, chosen point, columns or rows")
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
    parser.add_argument("--corner", choices=CORNERS, help="run one corner only, for trials; nothing is written")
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
        if args.what == "run" and args.corner:
            for index, figures in sorted(simulate(args.corner, points()).items()):
                print(index, figures)
            return 0
        if args.what == "run":
            run = run_line()
            sweep = points()
            # One ngspice at a time per corner, the corners side by side
            with ThreadPoolExecutor(len(CORNERS)) as pool:
                found = dict(zip(CORNERS, pool.map(lambda name: simulate(name, sweep), CORNERS)))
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
