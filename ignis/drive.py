# ------------------------------------------------------------------------------
# drive.py    Drive bench of the inverters and buffer against the kit's
# ------------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .cells import NAMES
from .characterise import CharacteriseError, parse
from .reference import (SIGNOFF, ReferenceError, _ns, command, corner_logs, instance, read_results, run_line,
                        write_results)

DECK = ROOT / "benches" / "drive.sp"
RESULTS = ROOT / "doc" / "drive.csv"
RUNS = SIGNOFF / "drive"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
DRIVER = "INV_X1"


class DriveError(ReferenceError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Driven:
    key: str
    cell: str
    output: str
    inverting: bool
    kit: str = ""           # key of the kit cell it is set beside

    @property
    def supplies(self):
        """Supply ports: power, then ground."""
        if self.cell.startswith("sky130_fd_sc_hd__"):
            return ("VPWR", "VPB"), ("VGND", "VNB")
        return ("VPWR",), ("VGND",)


CELLS = {
    "inv1":    Driven("inv1", "INV_X1", "Y", True, "hd_inv1"),
    "inv4":    Driven("inv4", "INV_X4", "Y", True, "hd_inv4"),
    "buf4":    Driven("buf4", "BUF_X4", "X", False, "hd_buf4"),
    "hd_inv1": Driven("hd_inv1", "sky130_fd_sc_hd__inv_1", "Y", True),
    "hd_inv4": Driven("hd_inv4", "sky130_fd_sc_hd__inv_4", "Y", True),
    "hd_buf4": Driven("hd_buf4", "sky130_fd_sc_hd__buf_4", "X", False),
}
BY_CELL = {driven.cell: driven for driven in CELLS.values()}
DRAWN = ("inv1", "inv4", "buf4")


def benched():
    """Keys of the cells in the bench: every drawn one the library holds, and every kit cell."""
    return tuple(key for key, driven in CELLS.items() if driven.kit == "" or driven.cell in NAMES)


def nets(driven, input, output, power, ground="0"):
    """Port-to-net map of one instance of a cell."""
    powers, grounds = driven.supplies
    found = {"A": input, driven.output: output}
    found.update({port: power for port in powers})
    found.update({port: ground for port in grounds})
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

LOADS = 4
START_NS = 0.5
HALF_NS = 2.0           # the input rises at the start and falls one half later
RAMP_PS = 50.0
SETTLED = 0.1           # share of VDD from its rail that an output must reach by the end of each half
TAIL_NS = 0.1
MAX_STEP_PS = 1.0

FIGURES = ("delay_ps", "rise_ps", "fall_ps", "cin_ff", "energy_fj", "slew_rise_ps", "slew_fall_ps")


def source():
    ramp = RAMP_PS / 1000
    fall = START_NS + HALF_NS
    return (f"Vsrc src 0 PWL(0 0 {_ns(START_NS)} 0 {_ns(START_NS + ramp)} {{vdd}} "
            f"{_ns(fall)} {{vdd}} {_ns(fall + ramp)} 0)")


def circuit(driven):
    """Two drivers, the cell under test on its own supply, and its loads."""
    key, cell = driven.key, driven.cell
    lines = [f"* {cell}",
             f"Vcell_{key} cell_{key} 0 {{vdd}}",
             instance(f"Xfirst_{key}", DRIVER, nets(CELLS["inv1"], "src", f"lead_{key}", "vdd")),
             instance(f"Xfinal_{key}", DRIVER, nets(CELLS["inv1"], f"lead_{key}", f"drive_{key}", "vdd")),
             f"Vpin_{key} drive_{key} in_{key} 0",
             instance(f"X{key}", cell, nets(driven, f"in_{key}", f"out_{key}", f"cell_{key}"))]
    for index in range(1, LOADS + 1):
        lines.append(instance(f"Xload{index}_{key}", cell, nets(driven, f"out_{key}", f"load{index}_{key}", "vdd")))
    return lines


MEASURES = """\
* {cell}
let delay_up = -1
let delay_down = -1
let slew_up = -1
let slew_down = -1
meas tran delay_up trig v(in_{key}) val=$&half rise=1 td=$&up targ v(out_{key}) val=$&half {after_up}=1 td=$&up
meas tran delay_down trig v(in_{key}) val=$&half fall=1 td=$&down targ v(out_{key}) val=$&half {after_down}=1 td=$&down
meas tran slew_up trig v(in_{key}) val=$&low rise=1 td=$&up targ v(in_{key}) val=$&high rise=1 td=$&up
meas tran slew_down trig v(in_{key}) val=$&high fall=1 td=$&down targ v(in_{key}) val=$&low fall=1 td=$&down
foreach name delay_up delay_down slew_up slew_down
  let value = {{$name}}
  if value le 0 or value ge span
    let missed = missed + 1
    echo "missed: {key} $name found no edge in its half"
  end
end
meas tran level_up find v(out_{key}) at=$&down
meas tran level_down find v(out_{key}) at=$&stop
if {wrong_up}
  let wrong = wrong + 1
  echo "wrong: {key} output at $&level_up V as the input falls"
end
if {wrong_down}
  let wrong = wrong + 1
  echo "wrong: {key} output at $&level_down V at the end"
end
meas tran charge_up integ i(vpin_{key}) from=$&up to=$&down
meas tran charge_down integ i(vpin_{key}) from=$&down to=$&stop
meas tran charge_cell integ i(vcell_{key}) from=$&up to=$&stop
let rise_{key} = {rise}
let fall_{key} = {fall}
let worst_{key} = rise_{key}
if fall_{key} gt worst_{key}
  let worst_{key} = fall_{key}
end
let value = worst_{key}*1e12
echo "{key}_delay_ps = $&value"
let value = rise_{key}*1e12
echo "{key}_rise_ps = $&value"
let value = fall_{key}*1e12
echo "{key}_fall_ps = $&value"
let value = (charge_up - charge_down)/(2*supply)*1e15
echo "{key}_cin_ff = $&value"
let value = -charge_cell*supply/2*1e15
echo "{key}_energy_fj = $&value"
let value = slew_up*1e12
echo "{key}_slew_rise_ps = $&value"
let value = slew_down*1e12
echo "{key}_slew_fall_ps = $&value"
"""


def measures(driven):
    """Delays, input slews, charges and levels of one cell, printed as its figures."""
    low, high = f"{SETTLED:g}*supply", f"{1 - SETTLED:g}*supply"
    if driven.inverting:
        after_up, after_down, rise, fall = "fall", "rise", "delay_down", "delay_up"
        wrong_up, wrong_down = f"level_up gt {low}", f"level_down lt {high}"
    else:
        after_up, after_down, rise, fall = "rise", "fall", "delay_up", "delay_down"
        wrong_up, wrong_down = f"level_up lt {high}", f"level_down gt {low}"
    return MEASURES.format(cell=driven.cell, key=driven.key, after_up=after_up, after_down=after_down,
                           rise=rise, fall=fall, wrong_up=wrong_up, wrong_down=wrong_down).splitlines()


def deck(keys=None, step_ps=MAX_STEP_PS):
    """The drive bench of the cells of keys (default: every benched cell) in one transient."""
    keys = keys or benched()
    chosen = [CELLS[key] for key in keys]
    stop = START_NS + 2 * HALF_NS + TAIL_NS
    lines = ["Drive bench of the ignis inverters and buffer against the kit's",
             "* " + "-" * 78,
             "* drive.sp    Delay, input capacitance and energy of INV and BUF cells",
             "* " + "-" * 78,
             "* Generated by python3 -m ignis.drive deck from ignis/drive.py.",
             "",
             "* One ideal source drives every cell through two INV_X1 in series. The cell",
             f"* under test has a supply of its own and drives the inputs of {LOADS} cells of",
             "* its own kind on the common supply. A zero-volt source in series with its",
             "* input carries the charge from which the input capacitance is taken.",
             "",
             "* ------------------------------------------------------------------------------",
             "* Stimulus",
             "* ------------------------------------------------------------------------------",
             "",
             "Vdd vdd 0 {vdd}",
             source(),
             "",
             "* ------------------------------------------------------------------------------",
             "* Cells",
             "* ------------------------------------------------------------------------------"]
    for driven in chosen:
        lines += [""] + circuit(driven)

    saved = ["v(vdd)", "v(src)"]
    for driven in chosen:
        saved += [f"v(in_{driven.key})", f"v(out_{driven.key})", f"vpin_{driven.key}#branch",
                  f"vcell_{driven.key}#branch"]
    lines += ["",
              "* ------------------------------------------------------------------------------",
              "* Delays, input capacitance and energy",
              "* ------------------------------------------------------------------------------",
              "",
              "* Delays run from the input pin's 50% crossing to the output's, for the",
              "* input's rise in the first half and its fall in the second, and the worst",
              "* of the two is the cell's delay. The input capacitance is the charge through",
              "* the input over each swing, divided by VDD, averaged over the two edges.",
              "* The energy per transition is half the energy that the cell's own supply",
              "* gives over both halves.",
              ".control",
              "set num_threads=1"]
    for index in range(0, len(saved), 8):
        lines.append("save " + " ".join(saved[index:index + 8]))
    lines += [f"tran {step_ps:g}p {_ns(stop)} 0 {step_ps:g}p",
              "",
              "let supply = v(vdd)[0]",
              "let half = supply/2",
              "let low = 0.2*supply",
              "let high = 0.8*supply",
              f"let up = {START_NS:g}e-9",
              f"let span = {HALF_NS:g}e-9",
              "let down = up + span",
              "let stop = down + span",
              "let missed = 0",
              "let wrong = 0",
              ""]
    for driven in chosen:
        lines += measures(driven) + [""]
    lines += ["if missed gt 0",
              "  echo \"error: $&missed delay or slew measurement(s) found no edge in their half\"",
              "  quit 1",
              "end",
              "if wrong gt 0",
              "  echo \"error: $&wrong output level(s) short of their rail at the end of a half\"",
              "  quit 1",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def figure_names(keys):
    return [f"{key}_{figure}" for key in keys for figure in FIGURES]


def figures(text, keys=None):
    try:
        return parse(text, figure_names(keys or benched()))
    except CharacteriseError as error:
        raise DriveError(str(error)) from None


# ------------------------------------------------------------------------------
# Cross-check against Liberty
# ------------------------------------------------------------------------------

def liberty_delay(library, cell, edge, slew, load):
    """Delay (s) of the cell's output edge, interpolated at an input slew (s) and load (F)."""
    driven = BY_CELL[cell]
    timing = library.pin(cell, driven.output).all("timing")
    tables = timing[0].all(f"cell_{edge}") if len(timing) == 1 else []
    if not tables:
        raise DriveError(f"{library.path}: {cell} has no single arc with a cell_{edge} table")
    table = library.table(tables[0])
    return table.at(slew / library.time_unit, load / library.capacitance_unit) * library.time_unit


def off_liberty(found, library, tolerance, key="inv1", cell="INV_X1"):
    """Edges whose bench delay is more than tolerance off Liberty at the bench's slew and load.

    The bench loads each inverter with LOADS of its own inputs, and an
    inverter's output rises on its input's fall.
    """
    load = LOADS * library.capacitance(cell, "A")
    expect = {"rise": liberty_delay(library, cell, "rise", found[f"{key}_slew_fall_ps"] * 1e-12, load),
              "fall": liberty_delay(library, cell, "fall", found[f"{key}_slew_rise_ps"] * 1e-12, load)}
    expect["delay"] = max(expect.values())
    faults = []
    for edge, seconds in expect.items():
        bench, tabled = found[f"{key}_{edge}_ps"], seconds * 1e12
        if abs(bench - tabled) > tolerance * tabled:
            faults.append(f"{edge}: bench {bench:.1f} ps, Liberty {tabled:.1f} ps")
    return faults


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

COLUMNS = ["corner", "cell", *(figure for figure in FIGURES), "area_um2"]


def area(cell, lef_folder=ROOT / "lef"):
    """Placement area in um2 from the LEF SIZE, the kit's own LEF for a kit cell."""
    from .datasheet import DatasheetError, size
    if cell.startswith("sky130_fd_sc_hd__"):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise DriveError("PDK_ROOT is not set, so the kit's LEF cannot be read")
        path = Path(pdk) / KIT_LEF
    else:
        path = Path(lef_folder) / f"{cell}.lef"
    try:
        width, height = size(cell, path)
    except DatasheetError as error:
        raise DriveError(str(error)) from None
    return width * height


def record(runs=RUNS, out=RESULTS, run=None, lef_folder=ROOT / "lef"):
    """Write the figures of signoff's bench runs at every corner, with each cell's area, to the results file."""
    keys = benched()
    areas = {key: area(CELLS[key].cell, lef_folder) for key in keys}
    rows = []
    for name, values in corner_logs(runs, lambda text: figures(text, keys), DECK).items():
        for key in keys:
            row = {"corner": name, "cell": CELLS[key].cell, "area_um2": areas[key]}
            row.update({figure: values[f"{key}_{figure}"] for figure in FIGURES})
            rows.append(row)
    run = run or run_line(written=("doc/drive.csv", "doc/datasheet/"))
    return write_results(out, "Drive bench figures of the inverters, buffer and kit cells",
                         "python3 -m ignis.drive record", "benches/drive.sp", run, COLUMNS, rows)


def results(path=RESULTS):
    return read_results(path, COLUMNS, "drive bench figures", "python3 -m ignis.drive record")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    return command(argv, "drive", deck, record, RUNS, RESULTS)


if __name__ == "__main__":
    sys.exit(main())
