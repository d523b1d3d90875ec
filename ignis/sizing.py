# ------------------------------------------------------------------------------
# sizing.py    Width sweeps of the full adders
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import socket
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl, template
from .characterise import KIT_MODE

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25),
    "ss_n40C_1v60": ("ss", 1.60, -40),
}

# The swing limit holds at ss at both temperatures, and at sf. In this kit sf is
# the fast-NMOS skew; fs, the slow-NMOS one, is not screened.
SWING_CONDITIONS = {
    "ss_n40C_1v60": ("ss", 1.60, -40),
    "ss_100C_1v60": ("ss", 1.60, 100),
    "sf_n40C_1v60": ("sf", 1.60, -40),
    "sf_100C_1v60": ("sf", 1.60, 100),
}

DRIVER   = "INV_X1"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
LEAST_W  = 0.42
LOGICAL  = ("A", "B", "CI")

# ------------------------------------------------------------------------------
# FAM_X1 groups and grid
# ------------------------------------------------------------------------------

CELL = "FAM_X1"

# The lvt block measures what nfet_01v8_lvt on the carry path would gain. Its
# best point is about 1% faster, so the pick takes the nfet variant only.
CHOSEN_MODELS = ("nfet",)

GROUPS = {
    "carry_n": ("MN1", "MN2", "MN3", "MN4", "MN5"),
    "carry_p": ("MP1", "MP2", "MP3", "MP4", "MP5"),
    "sum_n":   ("MN6", "MN7", "MN8", "MN9", "MN10", "MN11", "MN12"),
    "sum_p":   ("MP6", "MP7", "MP8", "MP9", "MP10", "MP11", "MP12"),
    "co_n":    ("MN13",),
    "co_p":    ("MP13",),
    "s_n":     ("MN14",),
    "s_p":     ("MP14",),
}

# Each block is a full product of its lists, run with the carry NMOS of its
# variant. The lists were centred on a coarse search from the starting sizes.
# The lvt block is a part of the first nfet block, so both sizes of carry NMOS
# are compared at the same widths. The last block moves only the S inverter,
# which drives no carry node.
STARTING = {"carry_n": (0.65,), "carry_p": (1.00,), "sum_n": (0.65,), "sum_p": (1.00,),
            "co_n": (0.65,), "co_p": (1.00,), "s_n": (0.65,), "s_p": (1.00,)}
CARRY = {"carry_n": (0.55, 0.65, 0.73), "carry_p": (1.20, 1.415), "sum_n": (0.42, 0.55),
         "sum_p": (0.70, 0.85), "co_n": (0.55, 0.65), "co_p": (0.85, 1.00, 1.20),
         "s_n": (0.65,), "s_p": (1.00,)}
LVT = {**CARRY, "sum_n": (0.55,), "sum_p": (0.85,), "co_n": (0.65,)}
OUTPUT = {**STARTING, "s_n": (0.55, 0.65, 0.81), "s_p": (0.85, 1.00, 1.20)}
BLOCKS = [("nfet", STARTING), ("nfet", CARRY), ("lvt", LVT), ("nfet", OUTPUT)]

# ------------------------------------------------------------------------------
# FAH_X1 and FAHN_X1 groups and grid
# ------------------------------------------------------------------------------

# A member named CELL.DEVICE belongs to that cell alone. Where the two cells
# load the chain differently their devices are sized apart: FAH_X1's carry
# input reaches its second XNOR and restoring inverter, FAHN_X1's reaches its
# CI inverter.
def _each(prefix, devices):
    return tuple(f"{prefix}.{device}" for device in devices)


HYBRID_GROUPS = {
    "fah_carry_n":     _each("FAH_X1", ("MN1", "MN2", "MN3", "MN4", "MN5")),
    "fah_carry_p":     _each("FAH_X1", ("MP1", "MP2", "MP3", "MP4", "MP5")),
    "fahn_carry_n":    _each("FAHN_X1", ("MN1", "MN2", "MN3", "MN4", "MN5")),
    "fahn_carry_p":    _each("FAHN_X1", ("MP1", "MP2", "MP3", "MP4", "MP5")),
    "xnor1_p":         ("MP6", "MP7"),
    "xnor1_n":         ("MN6", "MN7"),
    "restore1_n":      ("MN8",),
    "restore1_p":      ("MP8",),
    "fah_xnor2_p":     _each("FAH_X1", ("MP9", "MP10")),
    "fah_xnor2_n":     _each("FAH_X1", ("MN9", "MN10")),
    "fahn_xnor2_p":    _each("FAHN_X1", ("MP9", "MP10")),
    "fahn_xnor2_n":    _each("FAHN_X1", ("MN9", "MN10")),
    "fah_restore2_n":  _each("FAH_X1", ("MN11",)),
    "fah_restore2_p":  _each("FAH_X1", ("MP11",)),
    "fahn_restore2_n": _each("FAHN_X1", ("MN11",)),
    "fahn_restore2_p": _each("FAHN_X1", ("MP11",)),
    "cin_n":           ("MN12",),
    "cin_p":           ("MP12",),
}

# The schematics' widths at the start of the study, every sum-path width at a
# band limit.
HYBRID_STARTING = {
    "fah_carry_n": (0.73,), "fah_carry_p": (1.415,), "fahn_carry_n": (0.73,), "fahn_carry_p": (1.415,),
    "xnor1_p": (0.42,), "xnor1_n": (0.81,), "restore1_n": (0.81,), "restore1_p": (0.42,),
    "fah_xnor2_p": (0.42,), "fah_xnor2_n": (0.81,), "fahn_xnor2_p": (0.42,), "fahn_xnor2_n": (0.81,),
    "fah_restore2_n": (0.81,), "fah_restore2_p": (0.42,), "fahn_restore2_n": (0.81,),
    "fahn_restore2_p": (0.42,), "cin_n": (0.42,), "cin_p": (0.64,),
}


def _alone(group, widths):
    return {**HYBRID_STARTING, group: widths}


# The first blocks move one group at a time from the start.
HYBRID_ONE_AT_A_TIME = [
    _alone("fah_carry_n", (0.42, 0.55, 0.65)),
    _alone("fahn_carry_n", (0.42, 0.55, 0.65)),
    _alone("fah_carry_p", (1.00, 1.20)),
    _alone("fahn_carry_p", (1.20,)),
    _alone("xnor1_p", (0.55, 0.70)),
    _alone("xnor1_n", (0.65,)),
    _alone("restore1_n", (0.65,)),
    _alone("restore1_p", (0.55,)),
    _alone("fah_xnor2_p", (0.55,)),
    _alone("fah_xnor2_n", (0.55, 0.65, 0.73)),
    _alone("fahn_xnor2_p", (0.55,)),
    _alone("fahn_xnor2_n", (0.55, 0.65, 0.73)),
    _alone("fah_restore2_n", (0.55, 0.65)),
    _alone("fah_restore2_p", (0.55, 0.70, 1.00)),
    _alone("fahn_restore2_n", (0.55, 0.65)),
    _alone("fahn_restore2_p", (0.55, 0.70, 1.00, 1.415)),
    _alone("cin_n", (0.55,)),
    _alone("cin_p", (0.42, 0.85)),
]

# The carry of FAHN_X1 rises through its PMOS stack into FAH_X1's CI, which
# also carries the diffusion of FAH_X1's second pass gates, so the widths that
# load that node are then moved together.
HYBRID_CARRY = {**HYBRID_STARTING, "fah_carry_n": (0.55, 0.65, 0.73), "fahn_carry_n": (0.42, 0.55),
                "fah_xnor2_n": (0.65, 0.81)}

# The second restoring inverters set the sum at ss_n40C_1v60. FAHN_X1's drives
# no carry node, while FAH_X1's hangs on CI through the pass gates, so they are
# moved on the best point of the carry block.
HYBRID_SUM = {**HYBRID_STARTING, "fah_carry_n": (0.55,), "fahn_carry_n": (0.42,), "fah_xnor2_n": (0.65,),
              "fah_restore2_n": (0.65, 0.81), "fah_restore2_p": (0.42, 0.55), "fahn_restore2_p": (0.70, 1.00)}
HYBRID_BLOCKS = ([("nfet", HYBRID_STARTING), ("lvt", HYBRID_STARTING)]
                 + [("nfet", grid) for grid in HYBRID_ONE_AT_A_TIME]
                 + [("nfet", HYBRID_CARRY), ("nfet", HYBRID_SUM)])

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Adder:
    cell: str
    prefix: str              # of its nets, supply and figures in the bench
    subckt: str
    pins: tuple              # inputs, in the order A, B, CI
    carry: str               # carry output pin
    carry_inverted: bool     # carry output is the complement of the majority of the pins
    sum_inverted: bool
    carry_load: str          # subcircuit of the next bit, whose carry input the carry drives
    inner_inverted: bool = False   # second XNOR sees the complement of the carry pin


@dataclass(frozen=True)
class Study:
    name: str
    adders: tuple
    groups: dict
    starting: dict
    blocks: list
    chosen_models: tuple
    period_ns: float
    then: str                # second key of the pick
    drivers_in_energy: bool  # the last input inverters draw from the adder's own supply
    swing: bool
    unsettled: bool          # a point with an output off its rail is recorded, not an error
    undrawn: tuple = ()      # (group, widths) that the cell generator cannot draw

    @property
    def cells(self):
        return tuple(dict.fromkeys(adder.cell for adder in self.adders))

    @property
    def extra(self):
        if len(self.adders) == 1:
            return []
        return [f"{adder.prefix}{figure}" for figure in ("carry_ps", "sum_ps", "energy_fj")
                for adder in self.adders]

    @property
    def header(self):
        return ["point", "variant", *self.groups, "carry_ps", "carry_arc", "sum_ps", "sum_arc",
                "energy_fj", *self.extra]


FAM = Study(
    name="fam",
    adders=(Adder("FAM_X1", "", "fam", ("A", "B", "CI"), "CO", False, False, "fam"),),
    groups=GROUPS, starting=STARTING, blocks=BLOCKS, chosen_models=CHOSEN_MODELS,
    period_ns=2.0, then="energy_fj", drivers_in_energy=False, swing=False, unsettled=False,
)

# FAH_X1 with its carry NMOS at 0.55 or 0.65 um stops the cell generator with a
# notch in A on metal1 over the carry stage that it cannot fill, and at 0.42 um
# with CI and S crowding on metal1. FAHN_X1 draws at those widths, but its CI_N
# pin is then left with no escape (ignis.checks). Those points are never picked.
UNDRAWN = (("fah_carry_n", (0.42, 0.55, 0.65)), ("fahn_carry_n", (0.42, 0.55, 0.65)))

# A ripple chain alternates the two, so each carry loads the other cell's carry
# input. The sum takes up to 2.3 ns at ss_n40C_1v60 in the grid, so a vector
# lasts 4 ns, and a point whose sum has not settled by then is recorded as
# unsettled and never picked.
HYBRID = Study(
    name="hybrid",
    adders=(Adder("FAH_X1", "fah_", "fah", ("A", "B", "CI"), "CON", True, False, "fahn"),
            Adder("FAHN_X1", "fahn_", "fahn", ("A_N", "B_N", "CI_N"), "CO", True, True, "fah", True)),
    groups=HYBRID_GROUPS, starting=HYBRID_STARTING, blocks=HYBRID_BLOCKS, chosen_models=("nfet",),
    period_ns=4.0, then="sum_ps", drivers_in_energy=True, swing=True, unsettled=True,
    undrawn=UNDRAWN,
)

STUDIES = {study.name: study for study in (FAM, HYBRID)}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

PERIOD_NS  = FAM.period_ns
EDGE_PS    = 50
SKEW_PS    = {"A": 0, "B": 4, "CI": 8}
STEP_PS    = 10
SETTLE_PS  = 20
LEVEL      = 0.10
SUM_LIMIT  = 1.10
SWING_LIMIT = 90.0     # least output margin to its rail, % of VDD
EQUAL_BAND = 0.01
MARK       = "@"
CROSS_CHECK = 0.05     # sweep delay against the same transition alone at a 1 ps step


class SizingError(Exception):
    pass


class Unsettled(SizingError):
    """An output off its rail at the end of a vector."""

    def __init__(self, text, where):
        super().__init__(text)
        self.where = where


@dataclass(frozen=True)
class Point:
    index: int
    variant: str
    widths: tuple


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edge: str
    transition: int
    delay: float
    cell: str = ""


def states(value):
    return {"A": value >> 2 & 1, "B": value >> 1 & 1, "CI": value & 1}


def carry(value):
    bits = states(value)
    return int(bits["A"] + bits["B"] + bits["CI"] >= 2)


def total(value):
    bits = states(value)
    return (bits["A"] + bits["B"] + bits["CI"]) & 1


def carry_level(adder, value):
    return carry(value) ^ adder.carry_inverted


def sum_level(adder, value):
    return total(value) ^ adder.sum_inverted


def sequence():
    """Input states in an order that holds every ordered pair of distinct states once."""
    unused = {state: [other for other in range(8) if other != state] for state in range(8)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def points(blocks=None, study=FAM):
    made, seen = [], set()
    for variant, grid in blocks or study.blocks:
        for widths in itertools.product(*(grid[group] for group in study.groups)):
            if (variant, widths) not in seen:
                seen.add((variant, widths))
                made.append(Point(len(made), variant, widths))
    return made


def starting_widths(study=FAM):
    return tuple(study.starting[group][0] for group in study.groups)


def members(schematic, study):
    """{device: group} of one cell, a member named CELL.DEVICE counting only in that cell."""
    found = {}
    for group, names in study.groups.items():
        for name in names:
            cell, _, device = name.rpartition(".")
            if cell and cell != schematic.name:
                continue
            if device in found:
                raise SizingError(f"{schematic.name}: {device} is in both {found[device]} and {group}")
            found[device] = group
    return found


def check_cells(schematics, study):
    """Every device of each cell in one group, and every grouped device in some cell."""
    for schematic in schematics:
        grouped = members(schematic, study)
        missing = sorted(set(schematic.devices) - set(grouped))
        absent = sorted(set(grouped) - set(schematic.devices)) if len(schematics) == 1 else []
        if missing or absent:
            raise SizingError(f"{schematic.name}: devices outside the groups {missing}, "
                              f"grouped devices not in the schematic {absent}")
    present = {(schematic.name, device) for schematic in schematics for device in schematic.devices}
    absent = []
    for names in study.groups.values():
        for name in names:
            cell, _, device = name.rpartition(".")
            if not any((s.name, device) in present for s in schematics if not cell or s.name == cell):
                absent.append(name)
    if absent:
        raise SizingError(f"grouped devices in none of {', '.join(s.name for s in schematics)}: {absent}")


def check_groups(schematic, study=FAM):
    check_cells([schematic], study)


def check_bands(made, bands, study=FAM):
    for point in made:
        for group, w in zip(study.groups, point.widths):
            low, high = LEAST_W, bands[group[-1]]
            if not low <= w <= high + 1e-9:
                raise SizingError(f"point {point.index}: {group} W {w} lies outside {low} to {high} um")


def bands_of(tech):
    return {"n": (tech.ndiff[1] - tech.ndiff[0]) / 1000, "p": (tech.pdiff[1] - tech.pdiff[0]) / 1000}


def device_line(device, width, model, strip, nets=None):
    # The schematic has no diffusion geometry, so each source and drain gets
    # half the strip between two contacted gates. Without it a wider device
    # would carry no junction load of its own.
    nets = nets or {}
    drain, gate, source, body = (nets.get(net, net) for net in
                                 (device.drain, device.gate, device.source, device.body))
    area = f"{{{width}*{strip / 2}}}"
    edge = f"{{{width}+{strip}}}"
    return (f"X{device.name} {drain} {gate} {source} {body} {model} "
            f"w={{{width}}} l={device.l} ad={area} as={area} pd={edge} ps={edge}")


def subcircuit(schematic, name, widths, lvt, strip, study=FAM):
    names = members(schematic, study)
    lines = [f".subckt {name} {' '.join(schematic.ports)}"]
    for device in schematic.devices.values():
        group = names.get(device.name)
        width = widths.get(group, device.w) if widths else device.w
        model = NFET_LVT if lvt and group and group.endswith("carry_n") else device.model
        lines.append(device_line(device, width, model, strip))
    lines.append(".ends")
    return lines


def source(pin, walk, vdd, period_ns=PERIOD_NS):
    skew = SKEW_PS[pin] * 1e-12
    edge = EDGE_PS * 1e-12
    period = period_ns * 1e-9
    level = [states(state)[pin] * vdd for state in walk]
    pairs = [(0.0, level[0])]
    for k in range(1, len(walk)):
        if level[k] != level[k - 1]:
            start = k * period + skew
            pairs += [(start, level[k - 1]), (start + edge, level[k])]
    pairs.append((len(walk) * period, level[-1]))
    text = " ".join(f"{t:.4e} {v:g}" for t, v in pairs)
    return f"V{pin.lower()}_src {pin.lower()}_src 0 pwl({text})"


def read_cells(study):
    return {adder.subckt: cdl.read(adder.cell) for adder in study.adders}


def bench(corner, lvt, cell, driver, tech, walk=None, study=FAM):
    """The sizing testbench. cell is the one schematic of a one-adder study, or {subckt: schematic}."""
    process, vdd, temp = CORNERS[corner]
    strip = (tech.gate_pitch - tech.gate_length) / 1000
    walk = walk or sequence()
    schematics = cell if isinstance(cell, dict) else {study.adders[0].subckt: cell}
    params = " ".join(f"{group}={w}" for group, w in zip(study.groups, starting_widths(study)))
    title = " and ".join(study.cells)
    lines = [
        f"* {title} sizing bench, {corner}, carry nmos {'lvt' if lvt else 'nfet'}",
        f".lib {Path(tech.pdk_root()) / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {process}",
        ".option klu",
        f".temp {temp}",
        f".param {params}",
        "",
    ]
    for name, schematic in schematics.items():
        lines += [*subcircuit(schematic, name, {group: group for group in study.groups}, lvt, strip, study), ""]
    lines += [*subcircuit(driver, "inv", None, False, strip), ""]
    lines += [f"V{adder.prefix}dut {adder.prefix}vdut 0 {vdd}" for adder in study.adders]
    lines.append(f"Vdd vdd 0 {vdd}")

    # Adders of a pair share the sources, each behind drivers of its own
    sources = {pin: source(pin, walk, vdd, study.period_ns) for pin in LOGICAL}
    shared = len(study.adders) > 1
    if shared:
        lines += sources.values()
    saved = []
    for adder in study.adders:
        p = adder.prefix
        last = f"{p}vdut" if study.drivers_in_energy else "vdd"
        for pin in LOGICAL:
            net = p + pin.lower()
            if not shared:
                lines.append(sources[pin])
            lines += [f"Xd1{net} {pin.lower()}_src {net}_mid vdd 0 inv",
                      f"Xd2{net} {net}_mid {net} {last} 0 inv"]
        lines += [
            f"X{p}dut {p}a {p}b {p}ci {p}co {p}s {p}vdut 0 {adder.subckt}",
            f"X{p}co vdd 0 {p}co {p}co_next {p}s_co vdd 0 {adder.carry_load}",
            f"X{p}s {p}s vdd 0 {p}co_s {p}s_next vdd 0 {adder.subckt}",
        ]
        saved += [f"v({p}{net})" for net in ("a", "b", "ci", "co", "s")] + [f"i(v{p}dut)"]
    lines += [f".save {' '.join(saved)}", ".end"]
    return "\n".join(lines) + "\n"


def measures(point, vdd, walk=None, study=FAM):
    """Control lines for one point and the names they print."""
    walk = walk or sequence()
    period = study.period_ns * 1e-9
    half = vdd / 2
    lines, names = [], []

    # Crossings are printed from the start of their vector, because echo keeps
    # six digits and an absolute time would lose the picoseconds.
    def meas(name, text, start=0.0):
        lines.append(f"meas tran {name} {text}")
        if start:
            lines.append(f"let {name} = {name} - {start:.4e}")
        lines.append(f"echo {MARK} {point.index} {name} $&{name}")
        names.append(name)

    for adder in study.adders:
        p = adder.prefix
        for k in range(1, len(walk)):
            start, stop = k * period, (k + 1) * period
            window = f"from={start:.4e} to={stop:.4e}"
            before, after = states(walk[k - 1]), states(walk[k])
            for pin in LOGICAL:
                if before[pin] != after[pin]:
                    net = p + pin.lower()
                    meas(f"t{k}_{net}", f"when v({net})={half:g} cross=last {window}", start)
            if carry(walk[k - 1]) != carry(walk[k]):
                meas(f"t{k}_{p}co", f"when v({p}co)={half:g} cross=last {window}", start)
            if total(walk[k - 1]) != total(walk[k]):
                meas(f"t{k}_{p}s", f"when v({p}s)={half:g} cross=last {window}", start)
        for k in range(len(walk)):
            at = f"at={(k + 1) * period - SETTLE_PS * 1e-12:.4e}"
            meas(f"v{k}_{p}co", f"find v({p}co) {at}")
            meas(f"v{k}_{p}s", f"find v({p}s) {at}")
        meas(f"{p}charge", f"integ i(v{p}dut) from={period:.4e} to={len(walk) * period:.4e}")
    return lines, names


def control(corner, made, decks, walk=None, step_ps=STEP_PS, study=FAM):
    _, vdd, _ = CORNERS[corner]
    walk = walk or sequence()
    stop = len(walk) * study.period_ns * 1e-9
    title = " and ".join(study.cells)
    lines = [f"* {title} sizing run, {corner}", ".control", "set num_threads=1"]
    for variant, deck in decks.items():
        lines.append(f"source {deck}")
        for point in made:
            if point.variant != variant:
                continue
            lines += [f"alterparam {group}={w}" for group, w in zip(study.groups, point.widths)]
            lines += ["reset", f"tran {step_ps}p {stop:.4e} 0 {step_ps}p"]
            lines += measures(point, vdd, walk, study)[0]
            lines.append("destroy all")
        lines.append("remcirc")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def marked(text, made):
    """{point: {name: value}} from the marked lines of an ngspice log."""
    values = {point.index: {} for point in made}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(MARK):
            continue
        words = line.split()
        if len(words) != 4:
            raise SizingError(f"line {number} of the ngspice log is not '{MARK} point name value': {line!r}")
        _, index, name, value = words
        try:
            index, value = int(index), float(value)
        except ValueError:
            raise SizingError(f"line {number} of the ngspice log has no number in {line!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"line {number} of the ngspice log holds {value} for {name}")
        if index not in values:
            raise SizingError(f"line {number} of the ngspice log names point {index}, which was not run")
        if name in values[index]:
            raise SizingError(f"line {number} of the ngspice log repeats {name} of point {index}")
        values[index][name] = value
    return values


def complete(values, made, wanted):
    for point in made:
        missing = [name for name in wanted(point) if name not in values[point.index]]
        if missing:
            raise SizingError(f"point {point.index}: ngspice printed no {', '.join(missing[:4])}"
                              f"{' and more' if len(missing) > 4 else ''}")
    return values


def parse(text, made, vdd, walk=None, study=FAM):
    """Measured values by point, from the marked lines of an ngspice log."""
    return complete(marked(text, made), made, lambda point: measures(point, vdd, walk, study)[1])


def arcs(values, vdd, walk=None, adder=FAM.adders[0]):
    """Every input-to-output delay of one adder at one point, after checking the levels."""
    walk = walk or sequence()
    p = adder.prefix
    where = f"{adder.cell} " if p else ""
    for k, state in enumerate(walk):
        for output, expected in ((adder.carry, carry_level(adder, state)), ("S", sum_level(adder, state))):
            net = "co" if output == adder.carry else "s"
            level = values[f"v{k}_{p}{net}"] / vdd
            if (expected and level < 1 - LEVEL) or (not expected and level > LEVEL):
                raise Unsettled(f"vector {k}: {where}{output} reads {level:.2f} VDD, "
                                f"{'high' if expected else 'low'} was expected",
                                f"{adder.cell + ':' if p else ''}{output}@{k}")
    found = []
    for k in range(1, len(walk)):
        before, after = states(walk[k - 1]), states(walk[k])
        pins = [(pin, name) for pin, name in zip(LOGICAL, adder.pins) if before[pin] != after[pin]]
        for output, net, function in ((adder.carry, "co", carry_level), ("S", "s", sum_level)):
            if function(adder, walk[k - 1]) == function(adder, walk[k]):
                continue
            edge = "rise" if function(adder, walk[k]) else "fall"
            for pin, name in pins:
                delay = values[f"t{k}_{p}{net}"] - values[f"t{k}_{p}{pin.lower()}"]
                if delay <= 0:
                    raise SizingError(f"transition {k}: {where}{output} crosses before {name}")
                found.append(Arc(name, output, edge, k, delay, adder.cell if p else ""))
    return found


def worst(found, output):
    """The slowest arc to one output."""
    chosen = [arc for arc in found if arc.output == output]
    if not chosen:
        raise SizingError(f"no arc reaches {output}")
    return max(chosen, key=lambda arc: arc.delay)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

HEADER = FAM.header


def figure(name, value):
    if name.endswith("_v"):
        return f"{value:.3f}"
    return f"{value:.2f}" if name.endswith(("_fj", "_pct")) else f"{value:.1f}"


@dataclass(frozen=True)
class Result:
    point: Point
    carry_ps: float
    carry_arc: str
    sum_ps: float
    sum_arc: str
    energy_fj: float
    extra: tuple = ()      # (name, value) for each adder of a pair

    def row(self):
        return [str(self.point.index), self.point.variant, *(f"{w:g}" for w in self.point.widths),
                f"{self.carry_ps:.1f}", self.carry_arc, f"{self.sum_ps:.1f}", self.sum_arc,
                f"{self.energy_fj:.2f}", *(figure(name, value) for name, value in self.extra)]

    def value(self, name):
        return getattr(self, name) if name in ("carry_ps", "sum_ps", "energy_fj") else dict(self.extra)[name]


def label(arc):
    return f"{arc.cell + ':' if arc.cell else ''}{arc.pin}->{arc.output}_{arc.edge}@{arc.transition}"


UNSETTLED = "unsettled"


def summarise(made, values, vdd, study=FAM):
    transitions = len(sequence()) - 1
    results = []
    for point in made:
        slow_carry, slow_sum, energy, each, off = [], [], [], {}, None
        for adder in study.adders:
            energy.append(-values[point.index][f"{adder.prefix}charge"] * vdd / transitions * 1e15)
            each[f"{adder.prefix}energy_fj"] = energy[-1]
            try:
                found = arcs(values[point.index], vdd, adder=adder)
            except Unsettled as error:
                if not study.unsettled:
                    raise
                off = off or error.where
                each[f"{adder.prefix}carry_ps"] = each[f"{adder.prefix}sum_ps"] = math.inf
                continue
            slow_carry.append(worst(found, adder.carry))
            slow_sum.append(worst(found, "S"))
            each[f"{adder.prefix}carry_ps"] = slow_carry[-1].delay * 1e12
            each[f"{adder.prefix}sum_ps"] = slow_sum[-1].delay * 1e12
        extra = tuple((name, each[name]) for name in study.extra)
        if off:
            results.append(Result(point, math.inf, UNSETTLED, math.inf, off, sum(energy) / len(energy), extra))
            continue

        # A bit of a chain is either adder, and the energy is that of an average bit
        slowest_carry = max(slow_carry, key=lambda arc: arc.delay)
        slowest_sum = max(slow_sum, key=lambda arc: arc.delay)
        results.append(Result(point, slowest_carry.delay * 1e12, label(slowest_carry),
                              slowest_sum.delay * 1e12, label(slowest_sum), sum(energy) / len(energy), extra))
    return results


def write_table(path, header, rows, note=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ([f"# {note}"] if note else []) + ["\t".join(header)] + ["\t".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def read_table(path, header):
    """Rows of a results file, each a list of its columns, after checking the header."""
    if not path.is_file():
        raise SizingError(f"no results at {path}; run the sweep for that corner first")
    rows = [(number, row) for number, row in enumerate(path.read_text().splitlines(), 1)
            if not row.startswith("#")]
    if not rows or rows[0][1].split("\t") != header:
        raise SizingError(f"{path}: the header is not {' '.join(header)}")
    table = []
    for number, row in rows[1:]:
        words = row.split("\t")
        if len(words) != len(header):
            raise SizingError(f"{path}, line {number}: {len(words)} columns, {len(header)} expected")
        table.append((number, words))
    if not table:
        raise SizingError(f"{path}: no rows")
    return table


def number(path, line, text, endless=False):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{path}, line {line}: a value is not a number") from None
    if not (math.isfinite(value) or endless and value == math.inf):
        raise SizingError(f"{path}, line {line}: a value is {text}")
    return value


def write_results(path, results, study=FAM, note=None):
    write_table(path, study.header, [result.row() for result in results], note)


def read_results(path, study=FAM):
    results, count = [], len(study.groups)
    for line, words in read_table(path, study.header):
        try:
            index = int(words[0])
        except ValueError:
            raise SizingError(f"{path}, line {line}: a value is not a number") from None
        widths = tuple(number(path, line, w) for w in words[2:2 + count])
        tail = words[2 + count:]
        off = tail[1] == UNSETTLED and study.unsettled
        if off and (tail[0], tail[2]) != ("inf", "inf"):
            raise SizingError(f"{path}, line {line}: an unsettled point has delays")
        extra = tuple((name, number(path, line, text, off and not name.endswith("_fj")))
                      for name, text in zip(study.extra, tail[5:]))
        results.append(Result(Point(index, words[1], widths), number(path, line, tail[0], off), tail[1],
                              number(path, line, tail[2], off), tail[3], number(path, line, tail[4]), extra))
    return results


# ------------------------------------------------------------------------------
# Swing, XNOR levels and trip points
# ------------------------------------------------------------------------------

GRAY          = (0b000, 0b010, 0b110, 0b100, 0b101, 0b111, 0b011, 0b001)
HOLD_NS       = 20
SWING_STEP_PS = 100
TRIP_STEP_MV  = 2
RESTORERS     = {"restore1":      ("FAH_X1", "restore1_n", "restore1_p"),
                 "fah_restore2":  ("FAH_X1", "fah_restore2_n", "fah_restore2_p"),
                 "fahn_restore2": ("FAHN_X1", "fahn_restore2_n", "fahn_restore2_p")}


def xnor_levels(adder, value):
    bits = states(value)
    first = 1 - (bits["A"] ^ bits["B"])
    return {"xnor1": first, "xnor2": first ^ bits["CI"] ^ adder.inner_inverted}


def swing_figures(study):
    return [*(f"{adder.prefix}{name}" for adder in study.adders
              for name in ("margin_pct", "xnor1_v", "xnor2_v")),
            *(f"{name}_trip_v" for name in RESTORERS)]


def swing_header(study):
    return ["point", "variant", *study.groups, "condition", *swing_figures(study)]


@dataclass(frozen=True)
class Swing:
    point: Point
    condition: str
    figures: tuple         # (name, value) in the order of swing_figures

    def row(self):
        return [str(self.point.index), self.point.variant, *(f"{w:g}" for w in self.point.widths),
                self.condition, *(figure(name, value) for name, value in self.figures)]

    @property
    def margin(self):
        """Least margin of any output of either adder, % of VDD."""
        return min(value for name, value in self.figures if name.endswith("margin_pct"))


def inverter(schematic, name, groups, strip, study):
    """A restoring inverter of the schematic as a subcircuit (in out vdd vss) at its groups' widths."""
    devices = {group: device for device, group in members(schematic, study).items()}
    n, p = (schematic.devices[devices[group]] for group in groups)
    if (n.gate, n.drain) != (p.gate, p.drain):
        raise SizingError(f"{schematic.name}: {n.name} and {p.name} are not one inverter")
    nets = {n.gate: "in", n.drain: "out", "VPWR": "vdd", "VGND": "vss"}
    return [f".subckt {name} in out vdd vss",
            *(device_line(device, group, device.model, strip, nets) for group, device in zip(groups, (n, p))),
            ".ends"]


def swing_bench(condition, schematics, driver, tech, study):
    process, vdd, temp = SWING_CONDITIONS[condition]
    strip = (tech.gate_pitch - tech.gate_length) / 1000
    params = " ".join(f"{group}={w}" for group, w in zip(study.groups, starting_widths(study)))
    lines = [
        f"* {' and '.join(study.cells)} swing screen, {condition}",
        f".lib {Path(tech.pdk_root()) / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {process}",
        ".option klu",
        f".temp {temp}",
        f".param {params}",
        "",
    ]
    for name, schematic in schematics.items():
        lines += [*subcircuit(schematic, name, {group: group for group in study.groups}, False, strip, study), ""]
    lines += [*subcircuit(driver, "inv", None, False, strip), ""]
    # Loads as in the delay bench, every adder on the one supply
    lines += [f"Vdd vdd 0 {vdd}", *(source(pin, list(GRAY), vdd, HOLD_NS) for pin in LOGICAL)]
    for adder in study.adders:
        p = adder.prefix
        for pin in LOGICAL:
            net = p + pin.lower()
            lines += [f"Xd1{net} {pin.lower()}_src {net}_mid vdd 0 inv", f"Xd2{net} {net}_mid {net} vdd 0 inv"]
        lines += [f"X{p}dut {p}a {p}b {p}ci {p}co {p}s vdd 0 {adder.subckt}",
                  f"X{p}co vdd 0 {p}co {p}co_next {p}s_co vdd 0 {adder.carry_load}",
                  f"X{p}s {p}s vdd 0 {p}co_s {p}s_next vdd 0 {adder.subckt}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def trip_bench(condition, schematics, tech, study):
    """The restoring inverters alone, for their DC trip points."""
    process, vdd, temp = SWING_CONDITIONS[condition]
    strip = (tech.gate_pitch - tech.gate_length) / 1000
    params = " ".join(f"{group}={w}" for group, w in zip(study.groups, starting_widths(study)))
    lines = [
        f"* {' and '.join(study.cells)} restoring inverters, {condition}",
        f".lib {Path(tech.pdk_root()) / 'libs.tech' / 'combined' / 'sky130.lib.spice'} {process}",
        f".temp {temp}",
        f".param {params}",
        "",
    ]
    cells = {schematic.name: schematic for schematic in schematics.values()}
    for name, (cell, *groups) in RESTORERS.items():
        lines += [*inverter(cells[cell], name, groups, strip, study), ""]
    lines += [f"Vdd vdd 0 {vdd}", "Vtrip trip_in 0 0",
              *(f"X{name} trip_in {name}_out vdd 0 {name}" for name in RESTORERS), ".end"]
    return "\n".join(lines) + "\n"


def swing_measures(point, vdd, study):
    """Control lines of one point for the swing deck and for the trip deck, and the names they print."""
    lines, trips, names = [], [], []

    def meas(into, name, kind, text):
        into.extend([f"meas {kind} {name} {text}", f"echo {MARK} {point.index} {name} $&{name}"])
        names.append(name)

    # Outputs at the end of each state, and each XNOR node 20 ns after it rose from low
    for adder in study.adders:
        p = adder.prefix
        for k in range(len(GRAY)):
            at = f"at={(k + 1) * HOLD_NS * 1e-9 - SETTLE_PS * 1e-12:.4e}"
            meas(lines, f"o{k}_{p}co", "tran", f"find v({p}co) {at}")
            meas(lines, f"o{k}_{p}s", "tran", f"find v({p}s) {at}")
        for node in ("xnor1", "xnor2"):
            for k in range(1, len(GRAY)):
                if xnor_levels(adder, GRAY[k])[node] > xnor_levels(adder, GRAY[k - 1])[node]:
                    at = f"at={(k + 1) * HOLD_NS * 1e-9 - SETTLE_PS * 1e-12:.4e}"
                    meas(lines, f"x{k}_{p}{node}", "tran", f"find v(x{p}dut.{node}) {at}")
    for name in RESTORERS:
        meas(trips, f"{name}_trip", "dc", f"when v({name}_out)=v(trip_in)")
    return lines, trips, names


def swing_control(condition, made, decks, study):
    """One session: the swing deck over every point, then the trip deck over every point."""
    _, vdd, _ = SWING_CONDITIONS[condition]
    lines = [f"* {' and '.join(study.cells)} swing run, {condition}", ".control", "set num_threads=1"]
    for deck, part in zip(decks, (0, 1)):
        lines.append(f"source {deck}")
        for point in made:
            lines += [f"alterparam {group}={w}" for group, w in zip(study.groups, point.widths)]
            if part == 0:
                lines += ["reset", f"tran 10p {len(GRAY) * HOLD_NS}n 0 {SWING_STEP_PS}p"]
            else:
                lines += ["reset", f"dc vtrip 0 {vdd:g} {TRIP_STEP_MV * 1e-3:g}"]
            lines += swing_measures(point, vdd, study)[part]
            lines.append("destroy all")
        lines.append("remcirc")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def summarise_swing(made, values, vdd, condition, study):
    results = []
    for point in made:
        found = values[point.index]
        figures = {}
        for adder in study.adders:
            p = adder.prefix
            least = 1.0
            for k, state in enumerate(GRAY):
                for net, expected in (("co", carry_level(adder, state)), ("s", sum_level(adder, state))):
                    level = found[f"o{k}_{p}{net}"] / vdd
                    least = min(least, level if expected else 1 - level)
            figures[f"{p}margin_pct"] = 100 * least
            for node in ("xnor1", "xnor2"):
                read = [value for name, value in found.items()
                        if name.startswith("x") and name.endswith(f"_{p}{node}")]
                if not read:
                    raise SizingError(f"point {point.index}: no level of {adder.cell} {node.upper()}")
                figures[f"{p}{node}_v"] = min(read)
        for name in RESTORERS:
            figures[f"{name}_trip_v"] = found[f"{name}_trip"]
        results.append(Swing(point, condition, tuple((name, figures[name]) for name in swing_figures(study))))
    return results


def read_swing(path, study):
    header, count = swing_header(study), len(study.groups)
    found = []
    for line, words in read_table(path, header):
        try:
            index = int(words[0])
        except ValueError:
            raise SizingError(f"{path}, line {line}: a value is not a number") from None
        if words[2 + count] not in SWING_CONDITIONS:
            raise SizingError(f"{path}, line {line}: no condition named {words[2 + count]}")
        widths = tuple(number(path, line, w) for w in words[2:2 + count])
        figures = tuple((name, number(path, line, text))
                        for name, text in zip(swing_figures(study), words[3 + count:]))
        found.append(Swing(Point(index, words[1], widths), words[2 + count], figures))
    return found


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

def pick(by_corner, start, variants=CHOSEN_MODELS, band=EQUAL_BAND, then="energy_fj", keep=None):
    """The point with the least worst carry delay, each corner taken against its own start.

    Points within the band of the least are equal, and go to the least worst
    sum delay when then is sum_ps, and last to the least energy. keep, when
    given, holds the only points allowed, such as those within the swing limit.
    """
    corners = sorted(by_corner)
    if not corners:
        raise SizingError("no corner to pick from")
    keys = [set(by_corner[corner]) for corner in corners]
    if any(key != keys[0] for key in keys):
        raise SizingError("the corners were run on different grids")
    for corner in corners:
        if start not in by_corner[corner]:
            raise SizingError(f"{corner}: the starting sizes were not run")
        if by_corner[corner][start].carry_arc == UNSETTLED:
            raise SizingError(f"{corner}: the outputs of the starting sizes did not settle")
    if then not in ("energy_fj", "sum_ps"):
        raise SizingError(f"no pick by {then}")

    def ratio(key, field):
        return max(getattr(by_corner[c][key], field) / getattr(by_corner[c][start], field) for c in corners)

    # A point scores its worse corner
    allowed = [key for key in keys[0] if key[0] in variants and ratio(key, "sum_ps") <= SUM_LIMIT
               and (keep is None or key in keep)]
    if not allowed:
        raise SizingError(f"no {' or '.join(variants)} point keeps its sum delay within the limit"
                          f"{'' if keep is None else ' among the points allowed (swing limit, drawing)'}")
    best = min(ratio(key, "carry_ps") for key in allowed)
    near = [key for key in allowed if ratio(key, "carry_ps") <= best * (1 + band)]
    if then == "sum_ps":
        least = min(ratio(key, "sum_ps") for key in near)
        near = [key for key in near if ratio(key, "sum_ps") <= least * (1 + band)]
    return min(near, key=lambda key: (ratio(key, "energy_fj"), ratio(key, "carry_ps"), key))


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

SPICEINIT = KIT_MODE + "set num_threads=1\n"


def run_dir(corner, study=FAM):
    return ROOT / "build" / "sizing" / (corner if study is FAM else f"{study.name}/{corner}")


def results_path(study, corner, folder=None):
    if study is FAM and folder is None:
        return run_dir(corner) / "results.tsv"
    return (folder or ROOT / "doc" / "sizing") / f"{study.name}_{corner}.tsv"


def swing_path(study, folder=None):
    return (folder or ROOT / "doc" / "sizing") / f"{study.name}_swing.tsv"


def revision():
    """The commit of the tree, marked when the sweep's own sources differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    head = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = git("status", "--porcelain", "--", "ignis", "cdl", "tech")
    return f"{head} with uncommitted changes" if changed else head


def run_parts(folder, made, jobs, prepare, read):
    """The points split over jobs ngspice sessions of one folder each, their values merged."""
    parts = [part for part in (made[k::jobs] for k in range(jobs)) if part]

    def one(k):
        place = folder if len(parts) == 1 else folder / f"part{k}"
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(SPICEINIT)
        prepare(place, parts[k])
        return read(run_ngspice(place).read_text(), parts[k])

    with ThreadPoolExecutor(len(parts)) as pool:
        found = list(pool.map(one, range(len(parts))))
    return {index: values for part in found for index, values in part.items()}


def prepared(study):
    """Schematics, driver, grid and template of a study, after the group and band checks."""
    tech = template.load()
    schematics, driver = read_cells(study), cdl.read(DRIVER)
    check_cells(list(schematics.values()), study)
    made = points(study=study)
    check_bands(made, bands_of(tech), study)
    start = starting_widths(study)
    if not any(point.variant == "nfet" and point.widths == start for point in made):
        raise SizingError(f"the grid leaves out the starting sizes {start}")
    return tech, schematics, driver, made


def sweep(corner, study=FAM, jobs=1):
    if corner not in CORNERS:
        raise SizingError(f"no corner named {corner} ({', '.join(CORNERS)})")
    tech, schematics, driver, made = prepared(study)
    _, vdd, _ = CORNERS[corner]

    def prepare(place, part):
        decks = {}
        for variant in dict.fromkeys(point.variant for point in part):
            decks[variant] = f"bench_{variant}.cir"
            (place / decks[variant]).write_text(bench(corner, variant == "lvt", schematics, driver, tech,
                                                      study=study))
        (place / "run.sp").write_text(control(corner, part, decks, study=study))

    # The commit is read before the run, because the sources can change under it
    commit, began = revision(), time.monotonic()
    values = run_parts(run_dir(corner, study), made, jobs, prepare,
                       lambda text, part: parse(text, part, vdd, study=study))
    seconds = time.monotonic() - began
    results = summarise(made, values, vdd, study)
    path = results_path(study, corner)
    write_results(path, results, study,
                  f"Written by python3 -m ignis.sizing {study.name} --corner {corner} --jobs {jobs} "
                  f"at commit {commit} on {socket.gethostname()} ({os.cpu_count()} cores): "
                  f"{len(made)} points in {seconds:.0f} s")
    print(f"{corner}: {len(made)} points in {seconds:.0f} s, results in {path}")
    return results


def screen(study=HYBRID, jobs=1):
    """Swing, XNOR levels and trip points of every point of the grid at each swing condition."""
    tech, schematics, driver, made = prepared(study)
    found, seconds, commit = [], {}, revision()
    for condition, (_, vdd, _) in SWING_CONDITIONS.items():
        def prepare(place, part, condition=condition):
            (place / "swing.cir").write_text(swing_bench(condition, schematics, driver, tech, study))
            (place / "trip.cir").write_text(trip_bench(condition, schematics, tech, study))
            (place / "run.sp").write_text(swing_control(condition, part, ("swing.cir", "trip.cir"), study))

        def read(text, part, vdd=vdd):
            return complete(marked(text, part), part, lambda point: swing_measures(point, vdd, study)[2])

        began = time.monotonic()
        values = run_parts(run_dir(condition, study) / "swing", made, jobs, prepare, read)
        seconds[condition] = time.monotonic() - began
        found += summarise_swing(made, values, vdd, condition, study)
    path = swing_path(study)
    write_table(path, swing_header(study), [result.row() for result in found],
                f"Written by python3 -m ignis.sizing {study.name} --swing --jobs {jobs} at commit {commit} "
                f"on {socket.gethostname()} ({os.cpu_count()} cores): {len(made)} points at each of "
                + ", ".join(f"{c} in {s:.0f} s" for c, s in seconds.items()))
    print(f"swing screen: {len(made)} points, results in {path}")
    return found


def simulate(corner, made, folder, walk=None, step_ps=STEP_PS, study=FAM):
    """Run points of the nfet bench in one ngspice session and return their measured values."""
    tech = template.load()
    schematics, driver = read_cells(study), cdl.read(DRIVER)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench_nfet.cir").write_text(bench(corner, False, schematics, driver, tech, walk, study))
    (folder / "run.sp").write_text(control(corner, made, {"nfet": "bench_nfet.cir"}, walk, step_ps, study))
    return parse(run_ngspice(folder).read_text(), made, CORNERS[corner][1], walk, study)


def run_ngspice(folder):
    """Run folder/run.sp in batch and return its log."""
    # Messages go to a file of their own, because ngspice writes them unbuffered
    # and they broke into the buffered measurement lines.
    log, messages = folder / "ngspice.log", folder / "ngspice.err"
    with log.open("w") as out, messages.open("w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err,
                                  stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SizingError("ngspice is not on PATH") from None
    if done.returncode:
        raise SizingError(f"ngspice stopped with code {done.returncode}; see {log} and {messages}")
    return log


def schematic_widths(study=FAM):
    """The width of each group as the schematics give it."""
    schematics = read_cells(study).values()
    found = {group: set() for group in study.groups}
    for schematic in schematics:
        for device, group in members(schematic, study).items():
            if device in schematic.devices:
                found[group].add(schematic.devices[device].w)
    widths = []
    for group, values in found.items():
        if len(values) != 1:
            raise SizingError(f"{group}: the schematics give widths {sorted(values)}, one was expected")
        widths.append(values.pop())
    return tuple(widths)


def cross_check(corner, folder=None, study=FAM, output="carry"):
    """(worst carry or sum delay in the whole sequence, the same transition simulated alone at a 1 ps step)."""
    folder = folder or run_dir(corner, study) / "cross_check"
    point, vdd, walk = Point(0, "nfet", schematic_widths(study)), CORNERS[corner][1], sequence()
    values = simulate(corner, [point], folder / "sequence", study=study)[0]
    slowest = {}
    for adder in study.adders:
        found = arcs(values, vdd, adder=adder)
        slowest[adder] = worst(found, adder.carry if output == "carry" else "S")
    adder, arc = max(slowest.items(), key=lambda item: item[1].delay)
    pair = [walk[arc.transition - 1], walk[arc.transition]]
    alone = arcs(simulate(corner, [point], folder / "alone", pair, 1, study)[0], vdd, pair, adder)
    same = [other for other in alone if other.pin == arc.pin and other.output == arc.output]
    if len(same) != 1:
        raise SizingError(f"the single-edge run has {len(same)} arcs from {arc.pin} to {arc.output}")
    return arc, same[0]


def parse_label(text):
    """(cell, pin, output, edge, transition) of an arc as the results files name it."""
    cell, _, arc = text.rpartition(":")
    try:
        pins, _, transition = arc.partition("@")
        pin, _, output = pins.partition("->")
        output, _, edge = output.rpartition("_")
        if not (pin and output and edge in ("rise", "fall")):
            raise ValueError
        return cell, pin, output, edge, int(transition)
    except ValueError:
        raise SizingError(f"cannot read the arc {text!r}") from None


def recorded_check(corner, folder, study=HYBRID, output="carry"):
    """(the recorded worst delay of the schematics' widths, the same transition simulated alone at a 1 ps step)."""
    widths = schematic_widths(study)
    rows = [r for r in read_results(results_path(study, corner), study)
            if r.point.variant == "nfet" and r.point.widths == widths]
    if len(rows) != 1:
        raise SizingError(f"{corner}: {len(rows)} recorded points have the schematics' widths")
    text, recorded = (rows[0].carry_arc, rows[0].carry_ps) if output == "carry" else (rows[0].sum_arc, rows[0].sum_ps)
    cell, pin, name, edge, transition = parse_label(text)
    adder = next((a for a in study.adders if a.cell == cell or not a.prefix), None)
    if adder is None:
        raise SizingError(f"no adder {cell} in the {study.name} study")
    walk, vdd = sequence(), CORNERS[corner][1]
    if not 1 <= transition < len(walk):
        raise SizingError(f"the sequence has no transition {transition}")
    pair = [walk[transition - 1], walk[transition]]
    alone = arcs(simulate(corner, [Point(0, "nfet", widths)], folder, pair, 1, study)[0], vdd, pair, adder)
    same = [arc for arc in alone if (arc.pin, arc.output, arc.edge) == (pin, name, edge)]
    if len(same) != 1:
        raise SizingError(f"the single-edge run has {len(same)} arcs {pin} to {name} {edge}")
    return recorded, same[0].delay * 1e12


def agrees(sequence_ps, alone_ps, tolerance=CROSS_CHECK):
    """Whether a delay of the sweep lies within the tolerance of its single-edge run."""
    if alone_ps <= 0:
        raise SizingError(f"the single-edge delay is {alone_ps}")
    return abs(sequence_ps - alone_ps) <= tolerance * alone_ps


def lvt_ratios(table):
    """Carry delay of each lvt point over that of the nfet point of the same widths."""
    return {widths: table[(variant, widths)].carry_ps / table[("nfet", widths)].carry_ps
            for variant, widths in table if variant == "lvt" and ("nfet", widths) in table}


def by_corner_of(study, folder=None):
    by_corner = {}
    for corner in CORNERS:
        results = read_results(results_path(study, corner, folder), study)
        by_corner[corner] = {(r.point.variant, r.point.widths): r for r in results}
    return by_corner


def swing_of(study, keys, folder=None):
    """{key: {condition: Swing}} over the whole grid, failing where a point or condition is missing."""
    path = swing_path(study, folder)
    table = {}
    for found in read_swing(path, study):
        key = (found.point.variant, found.point.widths)
        if found.condition in table.setdefault(key, {}):
            raise SizingError(f"{path}: point {found.point.index} repeats {found.condition}")
        table[key][found.condition] = found
    short = [key for key in keys if set(table.get(key, {})) != set(SWING_CONDITIONS)]
    if short:
        raise SizingError(f"{path}: {len(short)} points of the sweep lack a swing figure at some condition")
    return table


def chosen(study=FAM, folder=None):
    """The picked key, the results by corner and, for a study with a swing screen, its figures."""
    by_corner = by_corner_of(study, folder)
    start = ("nfet", starting_widths(study))
    swing, keep = None, None
    if study.swing:
        swing = swing_of(study, by_corner[next(iter(CORNERS))], folder)
        keep = {key for key, found in swing.items() if min(s.margin for s in found.values()) >= SWING_LIMIT}
    if study.undrawn:
        keys = keep if keep is not None else set(by_corner[next(iter(CORNERS))])
        keep = {key for key in keys if drawn(study, key[1])}
    key = pick(by_corner, start, study.chosen_models, then=study.then, keep=keep)
    return key, by_corner, swing


def drawn(study, widths):
    """Whether the cell generator can draw every width of a point."""
    index = {group: k for k, group in enumerate(study.groups)}
    return not any(abs(widths[index[group]] - w) < 1e-9 for group, undrawn in study.undrawn for w in undrawn)


def widths_text(study, widths):
    return " ".join(f"{g}={w:g}" for g, w in zip(study.groups, widths))


def choose(study=FAM):
    key, by_corner, swing = chosen(study)
    start = ("nfet", starting_widths(study))
    print(f"chosen {key[0]}: {widths_text(study, key[1])}")
    for corner in CORNERS:
        before, after = by_corner[corner][start], by_corner[corner][key]
        print(f"  {corner}: carry {before.carry_ps:.1f} -> {after.carry_ps:.1f} ps ({after.carry_arc}), "
              f"sum {before.sum_ps:.1f} -> {after.sum_ps:.1f} ps, "
              f"energy {before.energy_fj:.2f} -> {after.energy_fj:.2f} fJ")
        for name, value in after.extra:
            print(f"    {name}: {before.value(name):.2f} -> {value:.2f}")
    if swing:
        for name, widths in (("start", start), ("chosen", key)):
            for condition, found in swing[widths].items():
                print(f"  swing {name} {condition}: " + ", ".join(f"{n} {v:.3f}" for n, v in found.figures))
        fastest = min((k for k in swing if min(s.margin for s in swing[k].values()) >= SWING_LIMIT),
                      key=lambda k: max(by_corner[c][k].sum_ps / by_corner[c][start].sum_ps for c in CORNERS))
        print(f"least sum delay: {widths_text(study, fastest[1])}")
        for corner in CORNERS:
            before, after = by_corner[corner][start], by_corner[corner][fastest]
            print(f"  {corner}: sum {before.sum_ps:.1f} -> {after.sum_ps:.1f} ps ({after.sum_arc}), "
                  f"carry {before.carry_ps:.1f} -> {after.carry_ps:.1f} ps, "
                  f"energy {before.energy_fj:.2f} -> {after.energy_fj:.2f} fJ")

    if not any(variant == "lvt" for variant, _ in by_corner[next(iter(CORNERS))]):
        return key
    fast = pick(by_corner, start, ("lvt",), band=0)
    print("fastest lvt: " + " ".join(f"{g}={w:g}" for g, w in zip(study.groups, fast[1])))
    for corner in CORNERS:
        ratios = lvt_ratios(by_corner[corner]).values()
        picked, lvt = by_corner[corner][key], by_corner[corner][fast]
        print(f"  {corner}: carry {lvt.carry_ps:.1f} ps ({lvt.carry_arc}), {lvt.carry_ps / picked.carry_ps - 1:+.1%} "
              f"on the chosen nfet point; at equal widths {min(ratios) - 1:+.1%} to {max(ratios) - 1:+.1%}")
    return key


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.sizing")
    parser.add_argument("cell", choices=sorted(STUDIES))
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--swing", action="store_true", help="swing, XNOR level and trip point of every point")
    parser.add_argument("--pick", action="store_true", help="choose from both corners' results")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice sessions run side by side")
    args = parser.parse_args(argv)
    if sum((bool(args.corner), args.swing, args.pick)) != 1:
        parser.error("give exactly one of --corner, --swing and --pick")
    study = STUDIES[args.cell]
    if args.swing and not study.swing:
        parser.error(f"{args.cell} has no swing screen")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.corner:
            sweep(args.corner, study, args.jobs)
        elif args.swing:
            screen(study, args.jobs)
        else:
            choose(study)
    except (SizingError, cdl.SchematicError, template.TemplateError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
