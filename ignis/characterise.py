# ------------------------------------------------------------------------------
# characterise.py    NLDM characterisation in ngspice
# ------------------------------------------------------------------------------

import argparse
import itertools
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl
from .cells import load

# ------------------------------------------------------------------------------
# Table index and measurement rules
# ------------------------------------------------------------------------------

# Input slew is the 20% to 80% time of a straight ramp.
SLEWS_NS = (0.01, 0.027, 0.075, 0.2, 0.55, 1.5)
LOADS_PF = (0.0005, 0.0015, 0.004, 0.012, 0.035, 0.1)
SCREEN = (3, 3)                 # grid point, from 0, at which side states are screened

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

STEPS_PER_WINDOW = 20           # a point's window over its maximum time step
STEPS_PER_SLEW = 10             # and its expected output slew over it, above the screening load
EDGE_START_PS = 50
SCREEN_SETTLE_NS = 8.0          # settling time after a ramp while screening, plus
SCREEN_SETTLE_NS_PER_PF = 100.0 # this much per pF of load
SETTLE_SLEWS = 4                # settling time of the sweep in output slews past the delay
SETTLED_SHARE = 0.02            # an output this close to its rail has settled
HELD_NS = 20.0                  # a degraded state's current is read this long after it is entered
HELD_AVERAGE_NS = 1.0           # over this last part of the hold

CONFIG = ROOT / "signoff" / "ignis.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SENTINEL = "@screened"

# The kit's own spinit settings, which every run folder gets as its .spiceinit. Without them
# ngspice's model check clamps A1 and A2 of a pfet_01v8 bin at ff, and nf and W are read otherwise.
KIT_MODE = "set ngbehavior=hsa\nset ng_nomodcheck\n"

KEY_LINE = re.compile(r"^([A-Za-z0-9_.]+) = (.*?)\s*$")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Integration:
    method: str
    truncation: float       # ngspice trtol
    max_step: float = 0.0   # seconds, or 0 for each point's own (Bench.max_step)


# Trapezoidal integration resolves these edges in fewer time points than Gear at
# the same error. At trtol 0.3 no FAM_X1 delay or slew moves by more than 2%
# against the reference, which is Gear at the arcs re-simulation's trtol with a
# 1 ps step.
SWEEP = Integration("trap", 0.3)
REFERENCE = Integration("gear", 0.15, 1e-12)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def configuration_corners(path=CONFIG, root=ROOT):
    """{name: entry} of every [[corner]] in a sign-off configuration and the files it includes.

    Entries of one name add up, as signoff reads them, so the configuration can
    give a corner's Liberty file and the locked limits file its conditions. A
    key given twice with two values fails.
    """
    found, seen, pending = {}, set(), [Path(path)]
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        if not current.is_file():
            raise CharacteriseError(f"no configuration file at {current}")
        try:
            text = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CharacteriseError(f"{current}: {error}") from None
        included = text.get("include", [])
        for entry in [included] if isinstance(included, str) else included:
            pending.append(Path(root) / entry)
        for entry in text.get("corner", []):
            name = entry.get("name")
            if not name:
                raise CharacteriseError(f"{current}: a [[corner]] has no name")
            merged = found.setdefault(name, {})
            for key, value in entry.items():
                if key in merged and merged[key] != value:
                    raise CharacteriseError(f"corner {name}: {key} is {merged[key]!r} in one file "
                                            f"and {value!r} in {current}")
                merged[key] = value
    return found


def corner(name, path=CONFIG, root=ROOT):
    entry = configuration_corners(path, root).get(name)
    if entry is None:
        raise CharacteriseError(f"no corner {name} in {path} or its includes")
    try:
        return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    except KeyError as missing:
        raise CharacteriseError(f"corner {name} in {path} and its includes has no {missing}") from None


# ------------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()01])")
BINARY = {"&": lambda a, b: a & b, "|": lambda a, b: a | b, "^": lambda a, b: a ^ b}


def evaluate(expression, values):
    """Value (0 or 1) of a function in ! & | ^ and parentheses.

    Different binary operators at one level must be parenthesised, so the
    result never depends on an operator precedence.
    """
    tokens, position = [], 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match:
            raise CharacteriseError(f"cannot read '{expression}' at '{expression[position:]}'")
        tokens.append(match.group(1))
        position = match.end()

    def operand(index):
        if index >= len(tokens):
            raise CharacteriseError(f"'{expression}' ends early")
        token = tokens[index]
        if token == "!":
            value, index = operand(index + 1)
            return 1 - value, index
        if token == "(":
            value, index = sequence(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise CharacteriseError(f"'{expression}' has an unclosed parenthesis")
            return value, index + 1
        if token in ("0", "1"):
            return int(token), index + 1
        if token in BINARY or token == ")":
            raise CharacteriseError(f"'{expression}' has '{token}' where a pin belongs")
        if token not in values:
            raise CharacteriseError(f"'{expression}' names {token}, which is no input")
        return int(bool(values[token])), index + 1

    def sequence(index):
        value, index = operand(index)
        operator = None
        while index < len(tokens) and tokens[index] in BINARY:
            if operator not in (None, tokens[index]):
                raise CharacteriseError(f"'{expression}' mixes {operator} and {tokens[index]} unparenthesised")
            operator = tokens[index]
            right, index = operand(index + 1)
            value = BINARY[operator](value, right)
        return value, index

    value, index = sequence(0)
    if index != len(tokens):
        raise CharacteriseError(f"'{expression}' has '{tokens[index]}' left over")
    return value


# ------------------------------------------------------------------------------
# Arcs from the truth table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    sense: str              # positive_unate or negative_unate
    sides: tuple            # the other inputs, in port order
    states: tuple           # side levels, one tuple of 0 and 1 per state

    @property
    def when(self):
        if not self.sides:
            return None
        terms = []
        for state in self.states:
            literals = [pin if level else f"!{pin}" for pin, level in zip(self.sides, state)]
            terms.append(literals[0] if len(literals) == 1 else "(" + "&".join(literals) + ")")
        return terms[0] if len(terms) == 1 else " | ".join(terms)


def label(state):
    return "".join(str(level) for level in state)


def arcs(inputs, function):
    """Every input-to-output arc, split by sense, with the side states of each."""
    found = []
    for output, expression in function.items():
        for pin in inputs:
            sides = tuple(p for p in inputs if p != pin)
            by_sense = {"positive_unate": [], "negative_unate": []}
            for state in itertools.product((0, 1), repeat=len(sides)):
                values = dict(zip(sides, state))
                low = evaluate(expression, {**values, pin: 0})
                high = evaluate(expression, {**values, pin: 1})
                if low != high:
                    by_sense["positive_unate" if high else "negative_unate"].append(state)
            for sense, states in by_sense.items():
                if states:
                    found.append(Arc(pin, output, sense, sides, tuple(states)))
    return found


def greatest(figures):
    """(delay, transition, energy, state of that delay): each the greatest over the side states.

    A degraded XNOR node gives one state the slow output edge and another the
    long delay, so each table takes its own worst state.
    """
    if not figures:
        raise CharacteriseError("no side state to pick from")
    state = slowest({state: values[0] for state, values in figures.items()})
    worst = [max(values[index] for values in figures.values()) for index in (1, 2)]
    return figures[state][0], worst[0], worst[1], state


def input_capacitance(rises, falls):
    """Capacitance of an input (pF) from its charge in each side state, rising and falling.

    The greatest over side states: a pass-gate input loads its driver most in
    the states that open its gate.
    """
    if not rises or not falls:
        raise CharacteriseError("no side state to take an input capacitance from")
    return {"rise": max(rises), "fall": max(falls)}


def slowest(delays):
    """State of the greatest delay; a tie goes to the first state in sorted order."""
    if not delays:
        raise CharacteriseError("no side state to pick from")
    return max(sorted(delays), key=lambda state: delays[state])


# ------------------------------------------------------------------------------
# Measurement lines
# ------------------------------------------------------------------------------

def parse(text, expected):
    """Values of the expected 'name = value' lines; a missing or garbled one fails."""
    values = {}
    for line in text.splitlines():
        match = KEY_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, word = match.groups()
        if name in values:
            raise CharacteriseError(f"measurement {name} printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise CharacteriseError(f"measurement {name} is garbled: '{line.strip()}'") from None
        if values[name] != values[name]:
            raise CharacteriseError(f"measurement {name} is not a number: '{line.strip()}'")
    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise CharacteriseError(f"{len(missing)} measurement(s) missing: {shown}")
    return values


def errors(text):
    return [line.strip() for line in text.splitlines()
            if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower()]


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    """One input toggled, rising then falling, with the side inputs held."""
    input: str
    sides: tuple
    state: tuple

    @property
    def tag(self):
        return f"{self.input}_{label(self.state)}"

    def levels(self, inputs, toggled_level):
        values = dict(zip(self.sides, self.state))
        values[self.input] = toggled_level
        return {pin: values[pin] for pin in inputs}


class Bench:
    """The ngspice deck and control blocks of one cell at one corner."""

    def __init__(self, cell, corner, netlist, inputs, outputs, function, power="VPWR", ground="VGND",
                 integration=SWEEP, degraded=None):
        self.cell = cell
        self.degraded = dict(degraded or {})
        self.integration = integration
        self.corner = corner
        self.netlist = Path(netlist)
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.function = dict(function)
        self.power = power
        self.ground = ground
        self.arcs = arcs(self.inputs, self.function)

    def threshold(self, pct):
        return f"{self.corner.vdd * pct / 100:.6g}"

    def vectors(self):
        seen = {}
        for arc in self.arcs:
            for state in arc.states:
                vector = Vector(arc.input, arc.sides, state)
                seen.setdefault(vector.tag, vector)
        return [seen[tag] for tag in sorted(seen)]

    def value(self, output, levels):
        return evaluate(self.function[output], levels)

    def switching(self, vector):
        """Outputs that move, each with its direction on the rising input edge."""
        moves = {}
        for output in self.outputs:
            low = self.value(output, vector.levels(self.inputs, 0))
            high = self.value(output, vector.levels(self.inputs, 1))
            if low != high:
                moves[output] = "rise" if high else "fall"
        return moves

    # deck
    def circuit(self):
        """The deck up to its control block: models, cell, sources and loads."""
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise CharacteriseError("PDK_ROOT is not set")
        models = Path(pdk) / MODELS
        if not models.is_file():
            raise CharacteriseError(f"no models at {models}")
        if not self.netlist.is_file():
            raise CharacteriseError(f"no netlist at {self.netlist}")

        vdd = self.corner.vdd
        lines = [
            f"* {self.cell} characterisation at {self.corner.name}",
            f".lib \"{models}\" {self.corner.process}",
            f".include \"{self.netlist.resolve()}\"",
            f".temp {self.corner.temp:g}",
            f".option klu method={self.integration.method} reltol=1e-3 chgtol=1e-16 "
            f"trtol={self.integration.truncation:g} abstol={vdd * 1e-9:.4g}",
            "",
            f"Vpower {self.power} 0 {vdd:g}",
            f"Vground {self.ground} 0 0",
        ]
        for pin in self.inputs:
            lines.append(f"Vin_{pin} {pin} 0 PWL(0 0 1n 0 2n 0 3n 0 4n 0)")
        ports = self.inputs + self.outputs + [self.power, self.ground]
        lines.append(f"Xcell {' '.join(ports)} {self.cell}")
        for output in self.outputs:
            lines.append(f"Cload_{output} {output} 0 {LOADS_PF[SCREEN[1]]:g}p")
        return lines

    def deck(self):
        lines = self.circuit() + ["", ".control", "set num_threads=1"]
        lines += self.leakage_block()
        lines += self.held_block()
        settles = [(SCREEN_SETTLE_NS + SCREEN_SETTLE_NS_PER_PF * load) * 1e-9 for load in LOADS_PF]
        for vector in self.vectors():
            lines += self.vector_block(vector, [SCREEN], settles, "screen")
        lines += [f"echo \"{SENTINEL}\"", ".endc", ".end", ""]
        return "\n".join(lines)

    def sources(self, levels, toggled=None, ramp=0.0, hold=0.0):
        """Input waveforms of one run, as alter commands.

        The sources are altered in place because a reset, which alterparam would
        need, costs about 0.2 s a run. Held inputs keep the toggled input's corner
        times at one level, so they have no edge at its instants (ngspice 45 stops
        on coincident edges).
        """
        vdd = self.corner.vdd
        t1 = EDGE_START_PS * 1e-12
        t2 = t1 + hold
        lines = []
        for pin in self.inputs:
            low = 0 if pin == toggled else levels[pin] * vdd
            high = vdd if pin == toggled else levels[pin] * vdd
            corners = ((0, low), (t1, low), (t1 + ramp, high), (t2, high), (t2 + ramp, low))
            points = " ".join(f"{time:.9g} {volts:g}" for time, volts in corners)
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {points} ]")
        return lines

    def leakage_block(self):
        lines = ["", "* leakage in every input state"]
        for state in itertools.product((0, 1), repeat=len(self.inputs)):
            lines += self.sources(dict(zip(self.inputs, state)), ramp=1e-9, hold=1e-9)
            lines += ["op",
                      f"let leak = -{self.corner.vdd:g}*i(vpower)",
                      f"echo \"leak.{label(state)} = $&leak\""]
            if not self.inputs:
                for output in self.outputs:
                    lines += [f"let level = v({output.lower()})", f"echo \"level.{output} = $&level\""]
            lines.append("destroy all")
        return lines

    def level_keys(self):
        return [] if self.inputs else [f"level.{output}" for output in self.outputs]

    def held_states(self):
        """[(state, state it is entered from)] of every state that leaves a node at its degraded level.

        Each is entered from the first state one input away in which none of its
        degraded nodes is degraded; on an XNOR that neighbour holds the node low.
        """
        found = []
        for state in itertools.product((0, 1), repeat=len(self.inputs)):
            nodes = self.degraded_nodes(state)
            if not nodes:
                continue
            for index in range(len(state)):
                before = state[:index] + (1 - state[index],) + state[index + 1:]
                if not nodes & self.degraded_nodes(before):
                    found.append((state, before))
                    break
            else:
                raise CharacteriseError(f"{self.cell}: no state one input away from {label(state)} frees {sorted(nodes)}")
        return found

    def degraded_nodes(self, state):
        levels = dict(zip(self.inputs, state))
        return {node for node, function in self.degraded.items() if evaluate(function, levels)}

    def held_block(self):
        """Supply current HELD_NS after each degraded state is entered, averaged over its last HELD_AVERAGE_NS."""
        vdd = self.corner.vdd
        states = self.held_states()
        if not states:
            return []
        lines = ["", "* current in each degraded state, some ns after it is entered"]
        ramp, hold = 1e-10, HELD_NS * 1e-9
        t1 = EDGE_START_PS * 1e-12
        end = t1 + ramp + hold
        for state, before in states:
            for pin, old, new in zip(self.inputs, before, state):
                corners = ((0, old * vdd), (t1, old * vdd), (t1 + ramp, new * vdd), (2 * end, new * vdd))
                points = " ".join(f"{time:.9g} {volts:g}" for time, volts in corners)
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {points} ]")
            lines += [f"tran {hold / 200:.4g} {end:.9g} 0 {hold / 200:.4g}",
                      f"meas tran held AVG i(vpower) FROM={end - HELD_AVERAGE_NS * 1e-9:.9g} TO={end:.9g}",
                      "let held = -held*1e9",
                      f"echo \"held.{label(state)} = $&held\"",
                      "destroy all"]
        return lines

    def held_keys(self):
        return [f"held.{label(state)}" for state, _ in self.held_states()]

    def max_step(self, hold, load, slew=None):
        """Longest time step of one run (s), from its window (s) and, above the screening load (pF), its output slew (s).

        Above the screening load the output edge is slow and smooth, and the
        truncation error alone lets a step cover a third of it, which moves its
        measured slew by about 1%. A tenth of the expected slew holds it.
        """
        if self.integration.max_step:
            return self.integration.max_step
        step = hold / STEPS_PER_WINDOW
        if slew and load > LOADS_PF[SCREEN[1]]:
            step = min(step, slew * load / LOADS_PF[SCREEN[1]] / STEPS_PER_SLEW)
        return step

    def vector_block(self, vector, points, settles, phase, slew=None):
        """One transient at each (slew, load) point, with its own window and maximum step.

        The output slew at the screening point, where known, bounds the step at
        heavier loads.
        """
        lines = ["", f"* {vector.input} toggled, {' '.join(f'{p}={v}' for p, v in zip(vector.sides, vector.state))}"]
        half, low, high = (self.threshold(pct) for pct in (DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT))
        pin = vector.input.lower()
        for i, j in points:
            ramp = SLEWS_NS[i] * 1e-9 * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
            hold = ramp + settles[j]
            t1 = EDGE_START_PS * 1e-12
            t2 = t1 + hold
            tstop = t2 + hold
            lines += self.sources(vector.levels(self.inputs, 0), vector.input, ramp, hold)
            lines += [f"alter cload_{output.lower()} = {LOADS_PF[j] * 1e-12:.6g}" for output in self.outputs]
            step = self.max_step(hold, LOADS_PF[j], slew)
            lines.append(f"tran {step:.4g} {tstop:.9g} 0 {step:.4g}")

            measures = [
                ("e1", f"INTEG i(vpower) FROM={t1:.9g} TO={t2:.9g}"),
                ("e2", f"INTEG i(vpower) FROM={t2:.9g} TO={tstop:.9g}"),
                ("q1", f"INTEG i(vin_{pin}) FROM={t1:.9g} TO={t2:.9g}"),
                ("q2", f"INTEG i(vin_{pin}) FROM={t2:.9g} TO={tstop:.9g}"),
            ]
            for output in self.outputs:
                name = output.lower()
                measures += [(f"{output}.v1", f"FIND v({name}) AT={t2:.9g}"),
                             (f"{output}.v2", f"FIND v({name}) AT={tstop - 1e-12:.9g}")]
            for output, first in self.switching(vector).items():
                name = output.lower()
                second = "fall" if first == "rise" else "rise"
                for edge, direction, start in (("1", first, t1), ("2", second, t2)):
                    input_edge = "RISE" if edge == "1" else "FALL"
                    lead, trail = (low, high) if direction == "rise" else (high, low)
                    measures += [
                        (f"{output}.d{edge}", f"TRIG v({pin}) VAL={half} TD={start:.9g} {input_edge}=1 "
                                              f"TARG v({name}) VAL={half} TD={start:.9g} {direction.upper()}=1"),
                        (f"{output}.s{edge}", f"TRIG v({name}) VAL={lead} TD={start:.9g} {direction.upper()}=1 "
                                              f"TARG v({name}) VAL={trail} TD={start:.9g} {direction.upper()}=1"),
                    ]
            key = f"{phase}.{vector.tag}.{i + 1}.{j + 1}"
            for index, (name, text) in enumerate(measures):
                lines += [f"meas tran m{index} {text}", f"echo \"{key}.{name} = $&m{index}\""]
            lines += [f"echo \"{key}.hold = {hold:.9g}\"", "destroy all"]
        return lines

    def expected(self, vector, phase, points):
        names = ["e1", "e2", "q1", "q2", "hold"]
        names += [f"{output}.v{edge}" for output in self.outputs for edge in "12"]
        names += [f"{output}.{kind}{edge}" for output in self.switching(vector) for kind in "ds" for edge in "12"]
        return [f"{phase}.{vector.tag}.{i + 1}.{j + 1}.{name}" for i, j in points for name in names]

    def leakage_keys(self):
        return [f"leak.{label(state)}" for state in itertools.product((0, 1), repeat=len(self.inputs))]


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process: the deck screens, then the sweep goes in on stdin."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text(KIT_MODE)
        self.log = []
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.sp"], cwd=self.folder, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH") from None

    def screen(self):
        for line in self.process.stdout:
            self.log.append(line)
            if line.strip() == SENTINEL:
                return "".join(self.log)
        self.process.wait()
        self.save()
        raise CharacteriseError(f"ngspice stopped before screening ended (exit {self.process.returncode}), "
                                f"see {self.folder / 'ngspice.log'}")

    def sweep(self, commands):
        (self.folder / "sweep.ctl").write_text(commands)
        output, _ = self.process.communicate(commands + "\nquit\n")
        self.log.append(output)
        self.save()
        if self.process.returncode:
            raise CharacteriseError(f"ngspice exited with {self.process.returncode}, see {self.folder / 'ngspice.log'}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def save(self):
        (self.folder / "ngspice.log").write_text("".join(self.log))


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def check_errors(text, folder):
    found = errors(text)
    if found:
        raise CharacteriseError(f"ngspice reported {len(found)} error(s), first '{found[0]}', "
                                f"see {Path(folder) / 'ngspice.log'}")


def check_settled(bench, vector, values, phase, points):
    vdd = bench.corner.vdd
    for i, j in points:
        key = f"{phase}.{vector.tag}.{i + 1}.{j + 1}"
        for output in bench.outputs:
            for edge, toggled in (("1", 1), ("2", 0)):
                target = bench.value(output, vector.levels(bench.inputs, toggled)) * vdd
                level = values[f"{key}.{output}.v{edge}"]
                if abs(level - target) > SETTLED_SHARE * vdd:
                    raise CharacteriseError(
                        f"{bench.cell}: {output} at {level:.3g} V, not {target:g} V, at the end of window "
                        f"{edge} of {vector.tag} (slew {SLEWS_NS[i]} ns, load {LOADS_PF[j]} pF)")


def settling(bench, vector, values):
    """Settling time after the ramp at each load, and the output slew, from the vector's own screening run.

    The output slew grows at most in proportion to the load above the screening
    load, so the time allowed does too; check_settled catches a cell that
    settles more slowly.
    """
    key = f"screen.{vector.tag}.{SCREEN[0] + 1}.{SCREEN[1] + 1}"
    delays, slews = [], []
    for output in bench.switching(vector):
        delays += [values[f"{key}.{output}.d{edge}"] for edge in "12"]
        slews += [values[f"{key}.{output}.s{edge}"] for edge in "12"]
    screened = LOADS_PF[SCREEN[1]]
    return [max(delays) + SETTLE_SLEWS * max(slews) * max(1.0, load / screened) for load in LOADS_PF], max(slews)


def window_energy(bench, vector, values, key, edge, leakage, load):
    """Internal energy of one window in pJ, shared equally by the outputs that move."""
    vdd = bench.corner.vdd
    toggled = 1 if edge == "1" else 0
    state = label(tuple(vector.levels(bench.inputs, toggled).values()))
    supplied = -vdd * values[f"{key}.e{edge}"]
    supplied -= leakage[state] * values[f"{key}.hold"]
    moves = bench.switching(vector)
    rising = [o for o, first in moves.items() if (first == "rise") == (edge == "1")]
    supplied -= len(rising) * load * vdd * vdd
    return supplied / max(len(moves), 1) * 1e12


def simulator_seconds():
    """CPU time of the finished child processes, which here are ngspice sessions."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def characterise(cell_name, corner_name, netlist=None, folder=None, config=CONFIG, integration=SWEEP):
    start = time.monotonic()
    simulated = simulator_seconds()
    cell = load(cell_name)
    the_corner = corner(corner_name, config)
    result = {"cell": cell_name, "corner": corner_name, "kind": cell.kind,
              "process": the_corner.process, "vdd": the_corner.vdd, "temperature": the_corner.temp}
    if cell.kind != "logic":
        result["seconds"] = round(time.monotonic() - start, 2)
        return result

    schematic = cdl.read(cell_name)
    inputs = [p for p in schematic.ports if schematic.directions.get(p) == "input"]
    outputs = [p for p in schematic.ports if schematic.directions.get(p) == "output"]
    if set(outputs) != set(cell.function):
        raise CharacteriseError(f"{cell_name}: outputs {outputs} and function {sorted(cell.function)} differ")
    if [p for p in schematic.ports if p not in inputs + outputs] != ["VPWR", "VGND"]:
        raise CharacteriseError(f"{cell_name}: ports must end VPWR VGND, not {schematic.ports}")
    folder = Path(folder or ROOT / "build" / "char" / cell_name / corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = ROOT / "build" / "extracted" / f"{cell_name}.spice"
    elif netlist == "schematic":
        netlist = folder / "schematic.spice"
        netlist.write_text(schematic_netlist(schematic))

    bench = Bench(cell_name, the_corner, netlist, inputs, outputs, cell.function, integration=integration,
                  degraded=cell.degraded)
    if not inputs:
        result.update(constant(bench, folder, netlist))
        result["seconds"] = round(time.monotonic() - start, 2)
        result["ngspice_cpu_seconds"] = round(simulator_seconds() - simulated, 2)
        return result
    session = Session(folder, bench.deck())
    try:
        # screening
        text = session.screen()
        session.save()
        check_errors(text, folder)
        mid = [SCREEN]
        expected = bench.leakage_keys() + bench.held_keys()
        for vector in bench.vectors():
            expected += bench.expected(vector, "screen", mid)
        values = parse(text, expected)
        leakage = {key.split(".")[1]: values[key] for key in bench.leakage_keys()}
        held = {key.split(".")[1]: values[key] for key in bench.held_keys()}
        vectors = {v.tag: v for v in bench.vectors()}
        for vector in vectors.values():
            check_settled(bench, vector, values, "screen", mid)

        # screened delays of each arc's side states; every state is swept, since on
        # the hybrid adders the slowest state at the screening point is not the
        # slowest at the grid's far corner
        picks = []
        for arc in bench.arcs:
            delays = {"rise": {}, "fall": {}}
            for state in arc.states:
                vector = Vector(arc.input, arc.sides, state)
                first = bench.switching(vector)[arc.output]
                key = f"screen.{vector.tag}.{SCREEN[0] + 1}.{SCREEN[1] + 1}.{arc.output}"
                delays[first][state] = values[f"{key}.d1"]
                delays["fall" if first == "rise" else "rise"][state] = values[f"{key}.d2"]
            picks.append((arc, delays))
        swept = sorted({Vector(arc.input, arc.sides, state).tag for arc, _ in picks for state in arc.states})
        # The screening run already holds each vector at the screening point.
        grid = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
        fresh = [point for point in grid if point != SCREEN]
        commands, expected = [], []
        for tag in swept:
            settles, slew = settling(bench, vectors[tag], values)
            commands += bench.vector_block(vectors[tag], fresh, settles, "sweep", slew)
            expected += bench.expected(vectors[tag], "sweep", fresh)
        text = session.sweep("\n".join(commands) + "\n")
        check_errors(text, folder)
        sweep = parse(text, expected)
        for tag in swept:
            check_settled(bench, vectors[tag], sweep, "sweep", fresh)
            screened = f"screen.{tag}.{SCREEN[0] + 1}.{SCREEN[1] + 1}."
            sweep.update({"sweep" + key[len("screen"):]: value for key, value in values.items()
                          if key.startswith(screened)})
    finally:
        session.close()

    # pin capacitance from the screening runs
    capacitance = {}
    for pin in inputs:
        rises, falls = [], []
        for vector in vectors.values():
            if vector.input == pin:
                key = f"screen.{vector.tag}.{SCREEN[0] + 1}.{SCREEN[1] + 1}"
                rises.append(-values[f"{key}.q1"] / the_corner.vdd * 1e12)
                falls.append(values[f"{key}.q2"] / the_corner.vdd * 1e12)
        capacitance[pin] = input_capacitance(rises, falls)

    # tables, each point from the side state slowest there
    result_arcs = []
    for arc, delays in picks:
        entry = {"input": arc.input, "output": arc.output, "sense": arc.sense, "when": arc.when,
                 "states": [label(s) for s in arc.states],
                 "screen_ns": {edge: {label(s): d * 1e9 for s, d in delays[edge].items()} for edge in delays}}
        for edge in ("rise", "fall"):
            tables = {"delay": [], "slew": [], "energy": [], "state": []}
            for i in range(len(SLEWS_NS)):
                rows = {name: [] for name in tables}
                for j in range(len(LOADS_PF)):
                    found = {}
                    for state in arc.states:
                        vector = vectors[Vector(arc.input, arc.sides, state).tag]
                        window = "1" if bench.switching(vector)[arc.output] == edge else "2"
                        key = f"sweep.{vector.tag}.{i + 1}.{j + 1}"
                        found[state] = (sweep[f"{key}.{arc.output}.d{window}"], vector, key, window)
                    figures = {state: (delay, sweep[f"{key}.{arc.output}.s{window}"],
                                       window_energy(bench, vector, sweep, key, window, leakage, LOADS_PF[j] * 1e-12))
                               for state, (delay, vector, key, window) in found.items()}
                    delay, slew, energy, state = greatest(figures)
                    rows["delay"].append(delay * 1e9)
                    rows["slew"].append(slew * 1e9)
                    rows["energy"].append(energy)
                    rows["state"].append(label(state))
                for name in tables:
                    tables[name].append(rows[name])
            entry[f"cell_{edge}"] = tables["delay"]
            entry[f"{edge}_transition"] = tables["slew"]
            entry[f"{edge}_energy"] = tables["energy"]
            entry[f"{edge}_states"] = tables["state"]
        result_arcs.append(entry)

    result.update({
        "netlist": shown(netlist),
        "inputs": inputs, "outputs": outputs, "function": cell.function,
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "thresholds_pct": {"delay": DELAY_PCT, "slew_low": SLEW_LOW_PCT, "slew_high": SLEW_HIGH_PCT},
        "capacitance_pf": capacitance,
        "leakage_nw": [{"state": dict(zip(inputs, map(int, key))), "value": value * 1e9}
                       for key, value in sorted(leakage.items())],
        "held_current_na": [{"state": dict(zip(inputs, state)), "from": dict(zip(inputs, before)),
                             "after_ns": HELD_NS, "value": held[label(state)]}
                            for state, before in bench.held_states()],
        "arcs": result_arcs,
        "transients": len(vectors) + len(swept) * len(fresh),
        "seconds": round(time.monotonic() - start, 2),
        "ngspice_cpu_seconds": round(simulator_seconds() - simulated, 2),
    })
    return result


def check_levels(bench, values):
    """Each output of a cell with no inputs within SETTLED_SHARE of the rail that its function gives."""
    vdd = bench.corner.vdd
    for output in bench.outputs:
        target = evaluate(bench.function[output], {}) * vdd
        level = values[f"level.{output}"]
        if abs(level - target) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{bench.cell}: {output} sits at {level:.3g} V, not {target:g} V")


def constant(bench, folder, netlist):
    """Leakage and output levels of a cell with no inputs, from one operating point."""
    session = Session(folder, bench.deck())
    try:
        text = session.screen()
    finally:
        session.close()
        session.save()
    check_errors(text, folder)
    values = parse(text, bench.leakage_keys() + bench.level_keys())
    check_levels(bench, values)
    return {
        "netlist": shown(netlist),
        "inputs": [], "outputs": bench.outputs, "function": bench.function,
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "thresholds_pct": {"delay": DELAY_PCT, "slew_low": SLEW_LOW_PCT, "slew_high": SLEW_HIGH_PCT},
        "capacitance_pf": {},
        "leakage_nw": [{"state": {}, "value": values["leak."] * 1e9}],
        "levels_v": {output: values[f"level.{output}"] for output in bench.outputs},
        "held_current_na": [],
        "arcs": [],
        "transients": 0,
    }


def schematic_netlist(schematic):
    """The schematic as a SPICE subcircuit, for runs before extraction."""
    lines = [f"* {schematic.name} from its schematic, written by ignis.characterise",
             f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for device in schematic.devices.values():
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} w={device.w:g} l={device.l:g}")
    lines += [f".ends {schematic.name}", ""]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def output_path(cell, corner_name):
    return ROOT / "build" / "char" / cell / f"{corner_name}.json"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.characterise")
    parser.add_argument("cell")
    parser.add_argument("corner")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", help="SPICE netlist in place of build/extracted/CELL.spice")
    source.add_argument("--schematic", action="store_true", help="characterise the schematic, for trial runs")
    parser.add_argument("--out", help="results file in place of build/char/CELL/CORNER.json")
    args = parser.parse_args(argv)

    netlist = "schematic" if args.schematic else args.netlist
    try:
        result = characterise(args.cell, args.corner, netlist)
    except (CharacteriseError, cdl.SchematicError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = Path(args.out) if args.out else output_path(args.cell, args.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    cpu = f", ngspice {result['ngspice_cpu_seconds']:.1f} s of CPU" if "ngspice_cpu_seconds" in result else ""
    print(f"{args.cell} {args.corner}: {result['seconds']:.1f} s{cpu}, {result.get('transients', 0)} transients, "
          f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
