# ------------------------------------------------------------------------------
# buffer_sizing.py    First-stage width sweep of BUF_X4
# ------------------------------------------------------------------------------

import argparse
import itertools
import os
import platform
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl
from .characterise import (MODELS, CharacteriseError, check_errors, corner, errors, parse,
                           schematic_netlist)

CELL = "BUF_X4"
DRIVER = "INV_X1"
LOAD = "INV_X4"
LOADS = 4
STAGE = ("MN1", "MP1")
NFET_WIDTHS = (0.42, 0.55, 0.65, 0.81)      # up to the n-diffusion band
PFET_WIDTHS = (0.7, 1.0, 1.2, 1.415)        # up to the p-diffusion band
CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")

SLEW_NS = 0.05              # 20% to 80% of the ideal source's ramp
FIRST_EDGE_NS = 0.2
HALF_PERIOD_NS = 1.5
MAX_STEP_PS = 2.0
SETTLED_SHARE = 0.02

RESULTS = ROOT / "doc" / "sizing" / "BUF_X4.tsv"
WORK = ROOT / "build" / "sizing" / "BUF_X4"
COLUMNS = ["point", "n_w", "p_w"] + [f"{kind}_{corner}" for corner in CORNERS for kind in ("rise_ps", "fall_ps")]
RULE = "-" * 78


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    n_w: float
    p_w: float


def points():
    return [Point(index, n, p) for index, (n, p) in enumerate(itertools.product(NFET_WIDTHS, PFET_WIDTHS))]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def variant(schematic, point):
    """The buffer's subcircuit with its first stage at the point's widths."""
    text = schematic_netlist(schematic)
    for device, width in zip(STAGE, (point.n_w, point.p_w)):
        if device not in schematic.devices:
            raise SweepError(f"{schematic.name} has no {device}")
        text, count = re.subn(rf"^(X{device} .* w=)\S+", rf"\g<1>{width:g}", text, flags=re.M)
        if count != 1:
            raise SweepError(f"{schematic.name}: {device} found {count} times in its netlist")
    return text.replace(f"subckt {schematic.name} ", f"subckt {schematic.name}_{point.index} ") \
               .replace(f".ends {schematic.name}", f".ends {schematic.name}_{point.index}")


def instance(name, schematic, nets, subcircuit=None):
    """An instance line with the schematic's port order; nets maps signal ports to nodes."""
    return f"{name} {' '.join(nets.get(port, port) for port in schematic.ports)} {subcircuit or schematic.name}"


def deck(corner_name, sweep=None, schematics=None):
    """One transient of every point at one corner: an ideal ramp, an INV_X1, the buffer and four INV_X4."""
    sweep = sweep or points()
    the_corner = corner(corner_name)
    schematics = schematics or {name: cdl.read(name) for name in (CELL, DRIVER, LOAD)}
    buffer, driver, load = schematics[CELL], schematics[DRIVER], schematics[LOAD]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    models = Path(pdk) / MODELS
    if not models.is_file():
        raise SweepError(f"no models at {models}")

    vdd = the_corner.vdd
    ramp = SLEW_NS / 0.6
    rise, fall = FIRST_EDGE_NS, FIRST_EDGE_NS + HALF_PERIOD_NS
    stop = fall + HALF_PERIOD_NS
    lines = [f"* {CELL} first-stage sweep at {corner_name}, written by ignis.buffer_sizing",
             f".lib \"{models}\" {the_corner.process}",
             f".temp {the_corner.temp:g}",
             f".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol={vdd * 1e-9:.4g}",
             ""]
    lines += [schematic_netlist(driver), schematic_netlist(load)]
    lines += [variant(buffer, point) for point in sweep]
    lines += [f"Vpower VPWR 0 {vdd:g}", "Vground VGND 0 0",
              f"Vin in 0 PWL(0 0 {rise}n 0 {rise + ramp:.6g}n {vdd:g} {fall}n {vdd:g} {fall + ramp:.6g}n 0)"]
    for point in sweep:
        k = point.index
        lines.append(instance(f"Xdriver{k}", driver, {"A": "in", "Y": f"a{k}"}))
        lines.append(instance(f"Xbuffer{k}", buffer, {"A": f"a{k}", "X": f"x{k}"}, f"{CELL}_{k}"))
        lines += [instance(f"Xload{k}_{j}", load, {"A": f"x{k}", "Y": f"y{k}_{j}"}) for j in range(LOADS)]

    half = f"{vdd / 2:.6g}"
    lines += ["", ".control", "set num_threads=1",
              f"tran {MAX_STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p"]
    for point in sweep:
        k = point.index
        measures = [
            ("rise", f"TRIG v(in) VAL={half} FALL=1 TARG v(x{k}) VAL={half} RISE=1"),
            ("fall", f"TRIG v(in) VAL={half} RISE=1 TARG v(x{k}) VAL={half} FALL=1"),
            ("low", f"FIND v(x{k}) AT={fall - 0.01:.6g}n"),
            ("high", f"FIND v(x{k}) AT={stop - 0.01:.6g}n"),
        ]
        for name, text in measures:
            lines += [f"meas tran m_{name} {text}", f"echo \"{k}.{name} = $&m_{name}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected(sweep):
    return [f"{point.index}.{name}" for point in sweep for name in ("rise", "fall", "high", "low")]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def delays(text, sweep, vdd):
    """{point index: (rise ps, fall ps)} from the run's output; a missing, garbled or unsettled figure fails."""
    try:
        values = parse(text, expected(sweep))
    except CharacteriseError as error:
        raise SweepError(str(error)) from None
    found = {}
    for point in sweep:
        k = point.index
        for name, level in (("high", vdd), ("low", 0.0)):
            if abs(values[f"{k}.{name}"] - level) > SETTLED_SHARE * vdd:
                raise SweepError(f"point {k}: X at {values[f'{k}.{name}']:.3g} V, not {level:g} V, before the next edge")
        rise, fall = values[f"{k}.rise"] * 1e12, values[f"{k}.fall"] * 1e12
        if rise <= 0 or fall <= 0:
            raise SweepError(f"point {k}: a delay is not positive ({rise:.1f} ps, {fall:.1f} ps)")
        found[k] = (rise, fall)
    return found


def scores(found):
    """{point: score}: at each corner the worst edge over the least worst edge of any point, the greater of the corners.

    found is {corner: {point: (rise, fall)}}, and every corner must hold the same points.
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
    worst = {name: {key: max(edges) for key, edges in found[name].items()} for name in corners}
    least = {name: min(worst[name].values()) for name in corners}
    return {key: max(worst[name][key] / least[name] for name in corners) for key in keys}


def pick(found, widths):
    """The point of least score; a tie within 0.1% goes to the smaller first stage, then the lower index."""
    score = scores(found)
    best = min(score.values())
    tied = [key for key in score if score[key] <= best * 1.001]
    return min(tied, key=lambda key: (sum(widths[key]), key))


# ------------------------------------------------------------------------------
# Results file
# ------------------------------------------------------------------------------

def run_line(root=ROOT, threads="one ngspice thread a corner"):
    """Commit, machine and cores of the run, refused on a tree that differs from its commit."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, text=True, capture_output=True)
        if result.returncode:
            raise SweepError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    if changed:
        raise SweepError(f"the tree differs from its commit in {', '.join(changed[:4])}; "
                         "commit first, so the figures name the run that made them")
    cores = len(os.sched_getaffinity(0))
    return (f"commit {git('rev-parse', '--short=7', 'HEAD')}, {platform.node()}, "
            f"{cores} of {os.cpu_count()} cores, {threads}")


def write_results(path, sweep, found, run):
    chosen = pick(found, {point.index: (point.n_w, point.p_w) for point in sweep})
    lines = [f"# {RULE}", f"# {Path(path).name}    First-stage sweep of {CELL}", f"# {RULE}",
             "# Generated by python3 -m ignis.buffer_sizing run.",
             f"# run: {run}",
             f"# chosen: {chosen}",
             "\t".join(COLUMNS)]
    for point in sweep:
        row = [str(point.index), f"{point.n_w:g}", f"{point.p_w:g}"]
        for name in CORNERS:
            row += [f"{value:.1f}" for value in found[name][point.index]]
        lines.append("\t".join(row))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return chosen


def sweep_rows(path, columns, error=SweepError):
    """(run, chosen, [(line number, line, words)]) of a sweep results file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no sweep results at {path}")
    run = chosen = None
    rows, header = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("# run: "):
            run = line[len("# run: "):].strip()
        elif line.startswith("# chosen: "):
            try:
                chosen = int(line[len("# chosen: "):])
            except ValueError:
                raise error(f"{path}:{number}: cannot read '{line}'") from None
        elif line.startswith("#"):
            continue
        elif not header:
            if line.split("\t") != columns:
                raise error(f"{path}:{number}: the columns are not {' '.join(columns)}")
            header = True
        else:
            words = line.split("\t")
            if len(words) != len(columns):
                raise error(f"{path}:{number}: cannot read '{line}'")
            rows.append((number, line, words))
    if run is None or chosen is None or not header or not rows:
        raise error(f"{path}: no run, chosen point, columns or rows")
    return run, chosen, rows


def read_results(path=RESULTS):
    """(run, chosen, [Point], {corner: {index: (rise, fall)}}); a missing or garbled file fails."""
    run, chosen, rows = sweep_rows(path, COLUMNS)
    sweep, found = [], {name: {} for name in CORNERS}
    for number, line, words in rows:
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot read '{line}'") from None
        index = int(values[0])
        sweep.append(Point(index, values[1], values[2]))
        for n, name in enumerate(CORNERS):
            found[name][index] = (values[3 + 2 * n], values[4 + 2 * n])
    widths = {point.index: (point.n_w, point.p_w) for point in sweep}
    if chosen not in widths:
        raise SweepError(f"{path}: the chosen point {chosen} is not in the table")
    if pick(found, widths) != chosen:
        raise SweepError(f"{path}: the chosen point {chosen} is not the one the table gives")
    return run, chosen, sweep, found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def simulate(corner_name, sweep, folder=WORK):
    folder = Path(folder) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(corner_name, sweep))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True, capture_output=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode:
        raise SweepError(f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    if errors(text):
        try:
            check_errors(text, folder)
        except CharacteriseError as error:
            raise SweepError(str(error)) from None
    return delays(text, sweep, corner(corner_name).vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.buffer_sizing")
    parser.add_argument("what", choices=["run", "show"])
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            run = run_line()
            sweep = points()
            found = {name: simulate(name, sweep) for name in CORNERS}
            chosen = write_results(args.out, sweep, found, run)
        else:
            run, chosen, sweep, found = read_results(args.out)
    except (SweepError, CharacteriseError, cdl.SchematicError) as error:
        print(f"buffer_sizing: {error}", file=sys.stderr)
        return 1
    point = next(p for p in sweep if p.index == chosen)
    print(f"chosen point {chosen}: MN1 {point.n_w:g} um, MP1 {point.p_w:g} um ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
