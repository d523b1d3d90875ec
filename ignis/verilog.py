# ------------------------------------------------------------------------------
# verilog.py    Verilog models from the typical Liberty
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl, libread
from .cells import NAMES
from .libread import LibertyError

TYPICAL = "tt_025C_1v80"
SPECIFY_SLEW = 0.05e-9             # seconds
SPECIFY_LOAD = ("INV_X1", "A")     # the load is this pin's capacitance
RULE = "-" * 78


class ModelError(Exception):
    pass


def library_path(corner):
    return ROOT / "lib" / f"ignis__{corner}.lib"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def description(cell, schematic_path=None):
    """The description on the schematic's banner line."""
    path = Path(schematic_path or cdl.path_of(cell))
    for line in path.read_text().splitlines()[:4] if path.is_file() else []:
        if found := re.match(r"\*\s+\S+\.cdl\s+(\S.*)$", line):
            return found[1].strip()
    return f"Cell {cell}"


# ------------------------------------------------------------------------------
# Specify point
# ------------------------------------------------------------------------------

def nearest(axis, target):
    """Index of the axis point closest to target; a tie goes to the lower index."""
    if not axis:
        raise ModelError("a table axis is empty")
    return min(range(len(axis)), key=lambda index: (abs(axis[index] - target), index))


@dataclass(frozen=True)
class Point:
    slew: float                     # seconds
    load: float                     # farads
    slew_index: int
    load_index: int


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    when: str                       # Liberty text, or "" for every state
    delays: dict                    # {"rise" | "fall": seconds}
    transitions: dict               # {"rise" | "fall": seconds}, where Liberty has them
    points: dict                    # {table kind: Point}


def target(library):
    """(input slew, load) of the specify point, in the library's own units."""
    return SPECIFY_SLEW / library.time_unit, library.capacitance(*SPECIFY_LOAD) / library.capacitance_unit


def pick(library, table, aim):
    """(value, Point) at the table point nearest to aim."""
    row, column = nearest(table.slews, aim[0]), nearest(table.loads, aim[1])
    point = Point(table.slews[row] * library.time_unit, table.loads[column] * library.capacitance_unit, row, column)
    return table.values[row][column] * library.time_unit, point


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

SENSES = ("positive_unate", "negative_unate", "non_unate")


def arcs(library, cell):
    """Every combinational arc of the cell, read at the specify point."""
    # The specify point is read only for a cell with arcs, so a tie cell needs no INV_X1 in its library.
    aim, found = None, []
    for pin in library.cell(cell).all("pin"):
        for timing in pin.all("timing"):
            aim = aim or target(library)
            where = f"{library.path}:{timing.line}: {cell} pin {pin.name}"
            kind = timing.get("timing_type", "combinational")
            if kind != "combinational":
                raise ModelError(f"{where}: ignis.verilog writes combinational arcs only, and this one is {kind}")
            sense = timing.get("timing_sense", "non_unate")
            if sense not in SENSES:
                raise ModelError(f"{where}: unknown timing_sense '{sense}'")
            related = (timing.get("related_pin") or "").split()
            if not related:
                raise ModelError(f"{where}: a timing group has no related_pin")
            delays, transitions, points = {}, {}, {}
            for edge in ("rise", "fall"):
                for table_kind, into in ((f"cell_{edge}", delays), (f"{edge}_transition", transitions)):
                    tables = timing.all(table_kind)
                    if tables:
                        into[edge], points[table_kind] = pick(library, library.table(tables[0]), aim)
                if edge not in delays:
                    raise ModelError(f"{where}: the arc from {' '.join(related)} has no cell_{edge}")
            when = " ".join(timing.get("when", "").split())
            found += [Arc(name, pin.name, sense, when, delays, transitions, points) for name in related]
    return found


# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

def entry(library, group, aim):
    """Value (s) of a constraint or width table at the index points nearest to aim (s) on each axis."""
    first, second, rows = library.constraint(group)
    target = aim / library.time_unit
    return rows[nearest(first, target)][nearest(second, target) if len(second) > 1 else 0] * library.time_unit


def flop_timing(library, cell, pins):
    """Delays, constraints and widths of a flip-flop at the specify point."""
    where = f"{library.path}: {cell}"
    found = {"delays": {}, "checks": {}}
    for output in (pins["q"], pins["qn"]):
        for timing in library.pin(cell, output).all("timing"):
            kind, related = timing.get("timing_type"), timing.get("related_pin")
            if kind not in ("rising_edge", "clear"):
                raise ModelError(f"{where} pin {output}: no model for timing_type {kind}")
            delays = {}
            for edge in ("rise", "fall"):
                tables = timing.all(f"cell_{edge}")
                if tables:
                    delays[edge] = pick(library, library.table(tables[0]), target(library))[0]
            found["delays"][(related, output, kind)] = delays
    for pin in (pins["data"], pins["clock"], pins["reset"]):
        for timing in library.pin(cell, pin).all("timing"):
            kind = timing.get("timing_type")
            values = {edge: entry(library, tables[0], SPECIFY_SLEW)
                      for edge in ("rise", "fall") if (tables := timing.all(f"{edge}_constraint"))}
            if not values:
                raise ModelError(f"{where} pin {pin}: {kind} has no constraint table")
            found["checks"][(pin, kind)] = values
    return found


def flop_module(cell, library, schematic_path=None):
    """Text of a D flip-flop's Verilog model with its specify block, every value from Liberty."""
    schematic = cdl.read(cell, schematic_path) if schematic_path or cdl.path_of(cell).is_file() else None
    group = library.cell(cell)
    [state] = group.all("ff")
    pins = {"data": state.get("next_state"), "clock": state.get("clocked_on"),
            "reset": (state.get("clear") or "").lstrip("!")}
    for pin in library.cell(cell).all("pin"):
        if pin.get("function") == state.names[0]:
            pins["q"] = pin.name
        elif pin.get("function") == state.names[1]:
            pins["qn"] = pin.name
    if None in pins.values() or len(pins) != 5 or state.get("clear", "").strip() != f"!{pins['reset']}":
        raise ModelError(f"{library.path}: {cell} is no D flip-flop with an active-low clear")
    ports = schematic.ports if schematic else [pins[k] for k in ("data", "clock", "reset", "q", "qn")] + ["VPWR", "VGND"]
    directions = schematic.directions if schematic else {**{pins[k]: "input" for k in ("data", "clock", "reset")},
                                                         **{pins[k]: "output" for k in ("q", "qn")}}
    timing = flop_timing(library, cell, pins)
    data, clock, reset, q, qn = (pins[k] for k in ("data", "clock", "reset", "q", "qn"))

    lines = [f"// {RULE}", f"// {cell}.v    {description(cell, schematic_path) if schematic else 'D flip-flop with reset'}",
             f"// {RULE}",
             f"// Generated by ignis.verilog from {shown(library.path)}. Delays are the Liberty entries",
             f"// nearest to a {SPECIFY_SLEW * 1e9:g} ns slew and a load of one {SPECIFY_LOAD[0]} input, and each check",
             "// the greater of its rise and fall constraints nearest to that slew.",
             "", "`timescale 1ns / 1ps", "`celldefine", "", f"module {cell} ({', '.join(ports)});"]
    lines += [f"    {directions.get(port, 'inout'):<6} {port};" for port in ports]
    lines += ["", "    reg state;", "    reg notifier;", "",
              f"    always @(posedge {clock} or negedge {reset})",
              f"        if (!{reset})",
              "            state <= 1'b0;",
              "        else",
              f"            state <= {data};", "",
              f"    assign {q} = state;",
              f"    assign {qn} = ~state;", ""]

    specify = []
    for output, source in ((q, data), (qn, data)):
        delays = timing["delays"].get((clock, output, "rising_edge"))
        if not delays or set(delays) != {"rise", "fall"}:
            raise ModelError(f"{library.path}: {cell} has no rise and fall delay from {clock} to {output}")
        specify.append((f"(posedge {clock} => ({output} : {source}))",
                        f"({_ns(delays['rise'])}, {_ns(delays['fall'])});"))
    for output, edge in ((q, "fall"), (qn, "rise")):
        delays = timing["delays"].get((reset, output, "clear"), {})
        if edge not in delays:
            raise ModelError(f"{library.path}: {cell} has no {edge} delay from {reset} to {output}")
        value = _ns(delays[edge])
        specify.append((f"(negedge {reset} => ({output} : {reset}))", f"({value}, {value});"))
    column = max(len(head) for head, _ in specify)
    lines += ["    specify", *(f"        {head:<{column}} = {value}" for head, value in specify)]

    def check(pin, kind):
        values = timing["checks"].get((pin, kind))
        if not values:
            raise ModelError(f"{library.path}: {cell} pin {pin} has no {kind}")
        return values

    setup, hold = check(data, "setup_rising"), check(data, "hold_rising")
    recovery, removal = check(reset, "recovery_rising"), check(reset, "removal_rising")
    widths, reset_width = check(clock, "min_pulse_width"), check(reset, "min_pulse_width")
    # Hold and removal are often negative, which only the paired checks allow.
    lines += ["",
              f"        $setuphold(posedge {clock}, {data}, {_ns(max(setup.values()))}, {_ns(max(hold.values()))}, notifier);",
              f"        $recrem(posedge {reset}, posedge {clock}, {_ns(max(recovery.values()))}, "
              f"{_ns(max(removal.values()))}, notifier);",
              f"        $width(posedge {clock}, {_ns(widths['rise'])}, 0, notifier);",
              f"        $width(negedge {clock}, {_ns(widths['fall'])}, 0, notifier);",
              f"        $width(negedge {reset}, {_ns(reset_width['fall'])}, 0, notifier);",
              "    endspecify", "endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Module
# ------------------------------------------------------------------------------

def _ns(seconds):
    text = f"{seconds * 1e9:.6f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def _path(arc):
    mark = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}[arc.sense]
    head = f"if ({libread.write(libread.expression(arc.when))}) " if arc.when else ""
    return f"{head}({arc.related} {mark} {arc.pin})", f"({_ns(arc.delays['rise'])}, {_ns(arc.delays['fall'])});"


def module(cell, library, schematic_path=None):
    """Text of the cell's Verilog model."""
    if library is not None and library.group.find("cell", cell) is not None and library.cell(cell).all("ff"):
        return flop_module(cell, library, schematic_path)
    schematic = cdl.read(cell, schematic_path)
    ports, directions = schematic.ports, schematic.directions
    inputs = [port for port in ports if directions.get(port) == "input"]
    outputs = [port for port in ports if directions.get(port) == "output"]
    source = library.path if library else None
    lines = [f"// {RULE}", f"// {cell}.v    {description(cell, schematic_path)}", f"// {RULE}"]
    if outputs and not inputs:
        lines.append(f"// Generated by ignis.verilog from {shown(source)}. The cell has no inputs, so no path delays.")
    elif outputs:
        lines.append(f"// Generated by ignis.verilog from {shown(source)}. Path delays are the")
        lines.append(f"// Liberty entries nearest to a {SPECIFY_SLEW * 1e9:g} ns input slew and a load of one {SPECIFY_LOAD[0]} input.")
    else:
        lines.append(f"// Generated by ignis.verilog from {shown(schematic_path or cdl.path_of(cell))}. The cell has no logic.")
    lines += ["", "`timescale 1ns / 1ps", "`celldefine", "", f"module {cell} ({', '.join(ports)});"]
    lines += [f"    {directions.get(port, 'inout'):<6} {port};" for port in ports]

    if outputs:
        lines.append("")
        for pin in outputs:
            function = library.pin(cell, pin).get("function")
            if function is None:
                raise ModelError(f"{library.path}: {cell} pin {pin} has no function")
            tree = libread.expression(function)
            if stray := libread.pins_of(tree) - set(inputs):
                raise ModelError(f"{library.path}: the function of {cell} pin {pin} reads {', '.join(sorted(stray))}, not inputs")
            lines.append(f"    assign {pin} = {libread.write(tree)};")

        paths = arcs(library, cell)
        order = {name: index for index, name in enumerate(ports)}
        if stray := {name for arc in paths for name in (arc.related, arc.pin)} - set(inputs + outputs):
            raise ModelError(f"{library.path}: {cell} has arcs on {', '.join(sorted(stray))}, which the schematic does not list as signals")
        seen = set()
        for arc in paths:
            key = (arc.related, arc.pin, arc.when)
            if key in seen:
                raise ModelError(f"{library.path}: {cell} has two arcs from {arc.related} to {arc.pin}"
                                 + (f" when {arc.when}" if arc.when else ""))
            seen.add(key)
        if paths:
            paths.sort(key=lambda arc: (order[arc.pin], order[arc.related]))
            written = [_path(arc) for arc in paths]
            column = max(len(head) for head, _ in written)
            lines += ["", "    specify", *(f"        {head:<{column}} = {value}" for head, value in written), "    endspecify"]

    lines += ["endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines)


def write(cells, library_file, folder, schematic_folder=None):
    """Write folder/CELL.v for each cell; the Liberty file is read once."""
    library = None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        schematic_path = Path(schematic_folder) / f"{cell}.cdl" if schematic_folder else None
        schematic = cdl.read(cell, schematic_path)
        if any(direction in ("input", "output") for direction in schematic.directions.values()) and library is None:
            library = libread.Library(library_file)
        path = folder / f"{cell}.v"
        path.write_text(module(cell, library, schematic_path))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.verilog", description="Write the cells' Verilog models from Liberty.")
    parser.add_argument("cells", nargs="*", default=NAMES, help="cells to write (default: every cell)")
    parser.add_argument("--lib", default=library_path(TYPICAL), help="Liberty file (default: the typical corner's)")
    parser.add_argument("--out", default=ROOT / "verilog", help="folder for CELL.v")
    options = parser.parse_args(argv)
    try:
        for path in write(options.cells, options.lib, options.out):
            print(f"wrote {shown(path)}")
    except (ModelError, LibertyError, cdl.SchematicError) as error:
        print(f"ignis.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
