# ------------------------------------------------------------------------------
# reference.py    Reference bench of the adders against fa_1
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import os
import platform
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl, characterise
from .characterise import CharacteriseError, evaluate, parse

DECK = ROOT / "benches" / "reference.sp"
LIMITS = ROOT / "signoff" / "ignis.limits.toml"
RESULTS = ROOT / "doc" / "reference.csv"
DOCUMENT = ROOT / "doc" / "references" / "full-adder-layout-style-and-parasitics.txt"
DOCUMENT_TITLE = "Impact of Layout Style and Parasitic Capacitances in Full Adder"
SIGNOFF = ROOT / "build" / "signoff" / "ignis" / "spec"
EXTRACTED = ROOT / "build" / "extracted"
CHAR = ROOT / "build" / "char"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_ADDER = "sky130_fd_sc_hd__fa_1"
DRIVER = "INV_X1"


class ReferenceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Adders
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Adder:
    key: str
    cell: str
    roles: dict             # port: a, b, ci, sum, carry, power or ground
    after: str              # the cell that follows it in a ripple chain
    inverted: bool = False  # takes its operands and carry in inverted

    def port(self, role):
        return next(port for port, name in self.roles.items() if name == role)


ADDERS = {
    "fam":  Adder("fam", "FAM_X1", {"A": "a", "B": "b", "CI": "ci", "CO": "carry", "S": "sum",
                                    "VPWR": "power", "VGND": "ground"}, "FAM_X1"),
    "fah":  Adder("fah", "FAH_X1", {"A": "a", "B": "b", "CI": "ci", "CON": "carry", "S": "sum",
                                    "VPWR": "power", "VGND": "ground"}, "FAHN_X1"),
    "fahn": Adder("fahn", "FAHN_X1", {"A_N": "a", "B_N": "b", "CI_N": "ci", "CO": "carry", "S": "sum",
                                      "VPWR": "power", "VGND": "ground"}, "FAH_X1", inverted=True),
    "fa1":  Adder("fa1", KIT_ADDER, {"A": "a", "B": "b", "CIN": "ci", "COUT": "carry", "SUM": "sum",
                                     "VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"},
                  KIT_ADDER),
}
BY_CELL = {adder.cell: adder for adder in ADDERS.values()}
COMPARED = ("fam", "fah", "fahn")
REFERENCE_KEY = "fa1"

# The kit's port orders and the adder's functions, as its netlist and Liberty give them.
KIT_PORTS = {KIT_ADDER:                ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"],
             "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
             "sky130_fd_sc_hd__inv_4": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
             "sky130_fd_sc_hd__buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
             "sky130_fd_sc_hd__dfrbp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]}
KIT_FUNCTION = {"COUT": "(A&B)|(CIN&(A|B))", "SUM": "A^B^CIN"}

PINS = ("a", "b", "ci")
OUTPUTS = ("sum", "carry")


def ports(cell):
    if cell in KIT_PORTS:
        return list(KIT_PORTS[cell])
    return cdl.read(cell).ports


def function(cell):
    if cell == KIT_ADDER:
        return dict(KIT_FUNCTION)
    from .cells import load
    return load(cell).function


def instance(name, cell, nets):
    """An X line in the cell's port order; nets maps each port to its net."""
    order = ports(cell)
    missing = [port for port in order if port not in nets]
    if missing:
        raise ReferenceError(f"{name}: no net for {cell} port(s) {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def role_nets(adder, nets):
    """Port-to-net map of an adder from a role-to-net map."""
    return {port: nets[role] for port, role in adder.roles.items()}


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

VECTORS = 64
START_NS = 10.0         # the state before the first vector is held this long
SLOT_NS = 10.0          # one vector every 10 ns, 100 MHz
RAMP_PS = 50.0
WINDOW_NS = 1.0         # every input pin must have crossed this soon after its vector starts
TAIL_NS = 1.0

# The step inside each edge is set by trtol 0.3, and 200 ps bounds it only
# while the cells sit still. Against a run at a 10 ps bound the figures moved
# by at most 0.83% at either corner, at a fifth of the time (doc/budget.rst).
MAX_STEP_PS = 200.0

# KLU took 54 s against Sparse's 97 s for the first 30 ns of the bench at tt,
# with the same time step.
OPTIONS = ".option klu trtol=0.3"

# Source edges are offset so that no two sources have a corner at the same
# instant, on which ngspice 45 stopped with 'timestep too small'.
SKEW_PS = {("a", False): 10, ("b", False): 14, ("ci", False): 18,
           ("a", True): 12, ("b", True): 16, ("ci", True): 20}


def bits(state):
    """(a, b, ci) levels of a state numbered a*4 + b*2 + ci."""
    return {"a": state >> 2 & 1, "b": state >> 1 & 1, "ci": state & 1}


def sequence():
    """64 states that, read as a cycle, hold every ordered pair of the 8 states once.

    An Euler circuit of the complete graph on the 8 states with a loop at each.
    The bench starts in the last state, so the first vector makes the pair that
    closes the cycle.
    """
    unused = {state: list(range(8)) for state in range(8)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk[1:]


def pairs(states):
    """Ordered pairs (before, after) of a sequence that starts in its last state."""
    return [(states[k - 1], states[k]) for k in range(len(states))]


def starts(count=VECTORS):
    """Start of each vector's slot, ns."""
    return [START_NS + k * SLOT_NS for k in range(count)]


def end_ns(count=VECTORS):
    return START_NS + count * SLOT_NS


def operands(adder, state):
    """Pin levels (a, b, ci) that make the adder add the numbers of the state."""
    levels = bits(state)
    return {pin: 1 - level if adder.inverted else level for pin, level in levels.items()}


def expected(adder, state):
    """Logic level of every pin and output of the adder in a state."""
    levels = operands(adder, state)
    values = {adder.port(pin): level for pin, level in levels.items()}
    found = dict(levels)
    for output in OUTPUTS:
        found[output] = evaluate(function(adder.cell)[adder.port(output)], values)
    return found


def check_functions(adders):
    """Every adder must add: sum is the odd parity and carry the majority, the latter inverted on FAH_X1."""
    for adder in adders:
        for state in range(8):
            levels = bits(state)
            total = sum(levels.values())
            found = expected(adder, state)
            if found["sum"] != total & 1:
                raise ReferenceError(f"{adder.cell}: sum of {levels} is {found['sum']}")
            if found["carry"] not in (int(total >= 2), int(total < 2)):
                raise ReferenceError(f"{adder.cell}: carry of {levels} is {found['carry']}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _ns(value):
    return f"{round(value, 4):g}n"


def source(pin, inverted, states, vector_starts, start_level=None):
    """PWL source of one operand; vector_starts gives each vector's edge time, ns."""
    skew = SKEW_PS[(pin, inverted)] / 1000
    ramp = RAMP_PS / 1000
    level = [bits(state)[pin] ^ inverted for state in states]
    before = level[-1] if start_level is None else start_level
    points = [(0.0, before)]
    for k, now in enumerate(level):
        if now != before:
            edge = vector_starts[k] + skew
            points += [(edge, before), (edge + ramp, now)]
        before = now
    words = [f"{_ns(t) if t else 0} {'{vdd}' if value else 0}" for t, value in points]
    name = f"src_{pin}{'_n' if inverted else ''}"
    lines = [f"V{name} {name} 0 PWL({words[0]}"]
    for index in range(1, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines[-1] += ")"
    return lines


def circuit(adder):
    """Drivers, adder under test and loads of one adder."""
    key = adder.key
    lines = [f"* {adder.cell}" + (", driven with the operands and carry in inverted" if adder.inverted else "")]
    lines += [f"V{name}_{key} {name}_{key} 0 {{vdd}}" for name in ("cell", "drive")]
    for pin in PINS:
        src = f"src_{pin}{'_n' if adder.inverted else ''}"
        lines.append(instance(f"Xfirst_{pin}_{key}", DRIVER, {"A": src, "Y": f"{pin}1_{key}", "VPWR": "vdd", "VGND": "0"}))
        lines.append(instance(f"Xfinal_{pin}_{key}", DRIVER,
                              {"A": f"{pin}1_{key}", "Y": f"{pin}_{key}", "VPWR": f"drive_{key}", "VGND": "0"}))
    nets = {pin: f"{pin}_{key}" for pin in PINS}
    nets.update({output: f"{output}_{key}" for output in OUTPUTS})
    nets.update({"power": f"cell_{key}", "ground": "0"})
    lines.append(instance(f"X{key}", adder.cell, role_nets(adder, nets)))

    like = adder
    nets = {"a": f"sum_{key}", "b": "vdd", "ci": "0", "sum": f"sumload_sum_{key}",
            "carry": f"sumload_carry_{key}", "power": "vdd", "ground": "0"}
    lines.append(instance(f"Xsumload_{key}", like.cell, role_nets(like, nets)))
    after = BY_CELL[adder.after]
    nets = {"a": "vdd", "b": "0", "ci": f"carry_{key}", "sum": f"carryload_sum_{key}",
            "carry": f"carryload_carry_{key}", "power": "vdd", "ground": "0"}
    lines.append(instance(f"Xcarryload_{key}", after.cell, role_nets(after, nets)))
    return lines


def _values(name, values):
    words = [str(value) for value in values]
    lines = [f"compose {name} values {' '.join(words[:32])}"]
    if len(words) > 32:
        lines[-1] += " " + " ".join(words[32:])
    return lines


CONTROL = """\
let supply = v(vdd)[0]
let half = supply/2
let first = {start}e-9
let slot = {slot}e-9
let window = {window}e-9
let last = first + {count}*slot
let missed = 0
let wrong = 0

* worst delays; the sentinel -1 s survives a measure that finds nothing
foreach cell {cells}
  foreach output sum carry
    let worst_{{$output}}_{{$cell}} = -1
    let slot_{{$output}}_{{$cell}} = -1
    let pin_{{$output}}_{{$cell}} = -1
  end
end

let k = 0
repeat {count}
  let from = first + k*slot
  let edge = from + window
  let to = from + slot
  foreach output sum carry
    let changed = change_{{$output}}[$&k]
    if changed
      let index = 0
      foreach pin a b ci
        let changed = change_{{$pin}}[$&k]
        if changed
          foreach cell {cells}
            let delay = -1
            meas tran delay trig v({{$pin}}_{{$cell}}) val=$&half cross=1 from=$&from to=$&edge targ v({{$output}}_{{$cell}}) val=$&half cross=last from=$&from to=$&to
            if delay eq -1
              let missed = missed + 1
              echo "missed: {{$cell}} {{$pin}} to {{$output}} in vector $&k"
            end
            let worst = worst_{{$output}}_{{$cell}}
            if delay gt worst
              let worst_{{$output}}_{{$cell}} = delay
              let slot_{{$output}}_{{$cell}} = k
              let pin_{{$output}}_{{$cell}} = index
            end
          end
        end
        let index = index + 1
      end
    end
  end

* every pin and output at its logic level as the slot ends
  foreach cell {cells}
    foreach node a b ci sum carry
      let level = -1
      meas tran level find v({{$node}}_{{$cell}}) at=$&to
      let high = level gt half
      let expect = level_{{$node}}_{{$cell}}[$&k]
      if high ne expect
        let wrong = wrong + 1
        echo "wrong: {{$cell}} {{$node}} at the end of vector $&k"
      end
    end
  end
  let k = k + 1
end

if missed gt 0
  echo "error: $&missed delay measurement(s) found no edge in their vector's slot"
  quit 1
end
if wrong gt 0
  echo "error: $&wrong level(s) wrong at the end of a vector's slot"
  quit 1
end

* absolute figures
foreach cell {cells}
  let charge = 0
  meas tran charge integ i(vcell_{{$cell}}) from=$&first to=$&last
  let power_{{$cell}} = -charge*supply/(last - first)
  let charge = 0
  meas tran charge integ i(vdrive_{{$cell}}) from=$&first to=$&last
  let drive_{{$cell}} = -charge*supply/(last - first)
  let pdp_{{$cell}} = (power_{{$cell}} + drive_{{$cell}})*worst_sum_{{$cell}}
  foreach output sum carry
    let value = worst_{{$output}}_{{$cell}}*1e12
    echo "{{$cell}}_{{$output}}_ps = $&value"
    let value = slot_{{$output}}_{{$cell}}
    echo "{{$cell}}_{{$output}}_vector = $&value"
    let value = pin_{{$output}}_{{$cell}}
    echo "{{$cell}}_{{$output}}_pin = $&value"
  end
  let value = power_{{$cell}}*1e6
  echo "{{$cell}}_power_uw = $&value"
  let value = drive_{{$cell}}*1e6
  echo "{{$cell}}_drive_uw = $&value"
  let value = pdp_{{$cell}}*1e18
  echo "{{$cell}}_pdp_aj = $&value"
end
"""

RATIOS = """\

* ratios to {reference}
foreach cell {cells}
  let value = worst_sum_{{$cell}}/worst_sum_{reference}
  echo "{{$cell}}_sum_ratio = $&value"
  let value = worst_carry_{{$cell}}/worst_carry_{reference}
  echo "{{$cell}}_carry_ratio = $&value"
  let value = power_{{$cell}}/power_{reference}
  echo "{{$cell}}_power_ratio = $&value"
  let value = pdp_{{$cell}}/pdp_{reference}
  echo "{{$cell}}_pdp_ratio = $&value"
end
"""


def changes(states):
    """{pin or output: [1 where vector k changes it]}, outputs by their true logic."""
    found = {name: [] for name in PINS + OUTPUTS}
    for before, after in pairs(states):
        old, new = bits(before), bits(after)
        for pin in PINS:
            found[pin].append(int(old[pin] != new[pin]))
        old_sum, new_sum = sum(old.values()) & 1, sum(new.values()) & 1
        old_carry, new_carry = sum(old.values()) >= 2, sum(new.values()) >= 2
        found["sum"].append(int(old_sum != new_sum))
        found["carry"].append(int(old_carry != new_carry))
    return found


def figure_names(keys):
    names = []
    for key in keys:
        for output in OUTPUTS:
            names += [f"{key}_{output}_ps", f"{key}_{output}_vector", f"{key}_{output}_pin"]
        names += [f"{key}_power_uw", f"{key}_drive_uw", f"{key}_pdp_aj"]
    if REFERENCE_KEY in keys:
        for key in keys:
            if key != REFERENCE_KEY:
                names += [f"{key}_{what}_ratio" for what in ("sum", "carry", "power", "pdp")]
    return names


def deck(keys=tuple(ADDERS), states=None, vector_starts=None, title=None, step_ps=MAX_STEP_PS):
    """The reference bench for the adders named by keys.

    states and vector_starts replace the sequence and the edge times of the
    sources alone, for tests that move a vector; the checks still expect the
    bench's own sequence in its own slots. step_ps is the maximum time step.
    """
    adders = [ADDERS[key] for key in keys]
    check_functions(adders)
    nominal = sequence()
    states = states or nominal
    vector_starts = vector_starts or starts(len(states))
    inverted = sorted({adder.inverted for adder in adders})
    cells = " ".join(keys)

    lines = [title or "Reference bench of the full adders against sky130_fd_sc_hd__fa_1",
             "* " + "-" * 78,
             "* reference.sp    Adders in the test bench of the first reference document",
             "* " + "-" * 78,
             "* Generated by python3 -m ignis.reference deck from ignis/reference.py.",
             "",
             "* Each input is driven by an ideal source through two INV_X1, the second on a",
             "* supply of its own (drive_*), so its energy is added to the adder's in PDP.",
             "* The carry output loads the carry input of the next adder of a chain, held",
             "* in propagate (A high, B low), and the sum output loads the A input of a",
             "* like adder with B high. Both loads run on the common supply.",
             "*",
             f"* The state before the first vector is the last vector's, so the {len(nominal)} vectors",
             "* hold every ordered pair of the 8 states (A B CI, a*4 + b*2 + ci):",
             ]
    for row in range(0, len(nominal), 16):
        lines.append("*   " + " ".join(str(state) for state in nominal[row:row + 16]))
    lines += ["*",
              "* FAHN_X1 takes its operands and carry in inverted, so its sources carry the",
              "* complement and it adds the same numbers as the others.",
              "",
              "* ------------------------------------------------------------------------------",
              "* Stimulus",
              "* ------------------------------------------------------------------------------",
              "",
              OPTIONS,
              "",
              "Vdd vdd 0 {vdd}"]
    for flag in inverted:
        for pin in PINS:
            lines += source(pin, flag, states, vector_starts)
    lines += ["",
              "* ------------------------------------------------------------------------------",
              "* Adders",
              "* ------------------------------------------------------------------------------"]
    for adder in adders:
        lines += [""] + circuit(adder)

    saved = ["v(vdd)"] + [f"v({node}_{adder.key})" for adder in adders for node in PINS + OUTPUTS]
    saved += [f"v{name}_{adder.key}#branch" for adder in adders for name in ("cell", "drive")]
    stop = end_ns(len(nominal)) + TAIL_NS
    lines += ["",
              "* ------------------------------------------------------------------------------",
              "* Delays, power and PDP",
              "* ------------------------------------------------------------------------------",
              "",
              "* The worst delay of an output is the greatest over the vectors that change it",
              "* of the time from each changing input pin's 50% crossing to the output's last",
              "* 50% crossing in the slot. Power is the mean over the 64 vectors, so static",
              "* current is included.",
              ".control",
              "set num_threads=1",
              "save " + " ".join(saved[:8])]
    for index in range(8, len(saved), 8):
        lines.append("save " + " ".join(saved[index:index + 8]))
    lines += [f"tran {step_ps:g}p {_ns(stop)} 0 {step_ps:g}p", ""]

    lines.append("* 1 where a vector changes the pin or output")
    for name, values in changes(nominal).items():
        lines += _values(f"change_{name}", values)
    lines += ["", "* logic level of each node at the end of each vector"]
    for adder in adders:
        levels = [expected(adder, state) for state in nominal]
        for node in PINS + OUTPUTS:
            lines += _values(f"level_{node}_{adder.key}", [level[node] for level in levels])
    lines.append("")
    lines += CONTROL.format(start=f"{START_NS:g}", slot=f"{SLOT_NS:g}", window=f"{WINDOW_NS:g}",
                            count=len(nominal), cells=cells).splitlines()
    compared = [key for key in keys if key != REFERENCE_KEY]
    if REFERENCE_KEY in keys and compared:
        lines += RATIOS.format(reference=REFERENCE_KEY, cells=" ".join(compared)).splitlines()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running a deck outside signoff
# ------------------------------------------------------------------------------

def corner(name, path=LIMITS):
    try:
        return characterise.corner(name, path)
    except CharacteriseError as error:
        raise ReferenceError(str(error)) from None


def models(process):
    """The kit's section for a process with its includes made absolute.

    ngspice reads a .lib section several times slower than the same files
    included one by one, so the section is unrolled.
    """
    pdk = os.environ.get("PDK_ROOT")
    library = Path(pdk or "") / MODELS
    if not pdk or not library.is_file():
        raise ReferenceError(f"no models at $PDK_ROOT/{MODELS}")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f".include \"{library.parent / words[1]}\"")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
    raise ReferenceError(f"no section {process} in {library}")


def cells_of(keys):
    found = [DRIVER]
    for key in keys:
        adder = ADDERS[key]
        for cell in (adder.cell, adder.after):
            if cell not in found:
                found.append(cell)
    return found


def header(corner_name, keys=tuple(ADDERS), folder=EXTRACTED, standin=None, cells=None):
    """Models, conditions and netlists, as signoff puts them after a deck's title.

    cells names the netlists to include, in place of those of the adders of keys.
    """
    entry = corner(corner_name)
    lines = models(entry.process) + [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    if standin:
        return lines + [f".include \"{standin}\""]
    for cell in cells or cells_of(keys):
        netlist = Path(folder) / f"{cell}.spice"
        if not netlist.is_file():
            raise ReferenceError(f"no netlist at {netlist}; signoff extract writes it")
        lines.append(f".include \"{netlist.resolve()}\"")
    return lines


def assemble(text, lines):
    title, body = text.split("\n", 1)
    return "\n".join([title] + lines + [body])


def run(text, folder):
    """ngspice's output of a deck; an error line or a failed exit fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(characterise.KIT_MODE)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "ngspice.log").write_text(result.stdout)
    found = [line.strip() for line in result.stdout.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.I) or "failed!" in line]
    if result.returncode or found:
        raise ReferenceError(f"ngspice failed in {folder} (exit {result.returncode}): {found[:2]}")
    return result.stdout


def figures(text, keys=tuple(ADDERS)):
    try:
        return parse(text, figure_names(keys))
    except CharacteriseError as error:
        raise ReferenceError(str(error)) from None


# ------------------------------------------------------------------------------
# Cross-check of a worst delay: the same transition alone
# ------------------------------------------------------------------------------

def transition(states, vector, pin):
    """(states leading up to the vector, pin name) of a worst delay that the bench printed."""
    vector = int(vector)
    if not 0 <= vector < len(states) or int(pin) not in range(len(PINS)):
        raise ReferenceError(f"no vector {vector} or pin {pin} in the sequence")
    # the bench holds the last state from its start until the first vector
    earlier = states[-1] if vector == 0 else states[vector - 2]
    return [earlier, states[vector - 1], states[vector]], PINS[int(pin)]


def single_edge(key, history, pin, output, step_ps=1.0, lead_ns=0.5, settle_ns=SLOT_NS):
    """One adder of the bench stepped through the states of history.

    The drivers, loads and source skews are the bench's. The state before the
    measured edge is held a whole slot, as in the bench, so that degraded
    nodes start from the same level. It prints the delay from the pin's 50%
    crossing to the output's last one within settle_ns of the edge.
    """
    adder = ADDERS[key]
    flag = adder.inverted
    lines = [f"Single edge of {adder.cell} through states {' '.join(map(str, history))}", "", "Vdd vdd 0 {vdd}"]
    times = [lead_ns + k * SLOT_NS for k in range(len(history) - 1)]
    for name in PINS:
        lines += source(name, flag, history[1:], times, start_level=bits(history[0])[name] ^ flag)
    lines += [""] + circuit(adder)
    first = times[-1]
    stop = first + settle_ns
    lines += ["", ".control", "set num_threads=1",
              f"save v(vdd) v({pin}_{key}) v({output}_{key})",
              f"tran {step_ps:g}p {_ns(stop)} 0 {step_ps:g}p",
              "let half = v(vdd)[0]/2",
              f"let from = {first:g}e-9",
              f"let edge = from + {WINDOW_NS:g}e-9",
              f"let to = {stop:g}e-9",
              f"meas tran delay trig v({pin}_{key}) val=$&half cross=1 from=$&from to=$&edge "
              f"targ v({output}_{key}) val=$&half cross=last from=$&from to=$&to",
              "let value = delay*1e12",
              "echo \"single_ps = $&value\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Cross-check of power: C V^2 f from the extracted netlists
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: dict         # d, g, s, b: net
    w: float
    l: float
    area: dict              # d, s: um2
    perimeter: dict         # d, s: um


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list
    capacitors: list        # (net, net, farads)
    pieces: dict = None     # net: a node of it, by which it can be probed

    def piece(self, net):
        return (self.pieces or {}).get(net, net)


def net_of(piece):
    """The net of an extracted node; Magic names a net's other pieces NET__*."""
    return piece.split("__")[0]


def read_netlist(path, cell):
    """Devices and wiring capacitance of an extracted cell, its pieces merged into nets."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no netlist at {path}; signoff extract writes it")
    found = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == cell:
                found = Netlist(cell, words[2:], [], [], {})
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        for word in words[1:5] if head.startswith("x") else words[1:3]:
            found.pieces.setdefault(net_of(word), word)
        try:
            if head.startswith("x"):
                values = dict(word.lower().split("=", 1) for word in words[6:])
                terminals = dict(zip("dgsb", (net_of(word) for word in words[1:5])))
                found.devices.append(Device(words[0], words[5], terminals, float(values["w"]), float(values["l"]),
                                            {"d": float(values.get("ad", 0)), "s": float(values.get("as", 0))},
                                            {"d": float(values.get("pd", 0)), "s": float(values.get("ps", 0))}))
            elif head.startswith("c"):
                found.capacitors.append((net_of(words[1]), net_of(words[2]), float(words[3])))
            elif not head.startswith("r"):
                raise ValueError("not a device, resistor or capacitor")
        except (KeyError, ValueError, IndexError) as error:
            raise ReferenceError(f"{path}:{number}: cannot read '{line.strip()}' ({error})") from None
    raise ReferenceError(f"{path} has no complete .subckt {cell}")


@dataclass(frozen=True)
class Units:
    gate: float             # F per um of W, at the calibration L
    area: float             # F per um2 of drain or source
    perimeter: float        # F per um of drain or source edge
    width: float            # F per um of W seen from a drain, its gate overlap


CALIBRATION_L = 0.15
# drain geometries (w, ad, pd) from which the three drain terms are solved
DRAINS = ((1.0, 0.3, 2.0), (1.0, 0.6, 2.0), (1.0, 0.3, 3.0), (2.0, 0.3, 2.0))


def calibration_deck(model_names, vdd):
    """Charge drawn by the gate and the drain of lone devices over one full swing."""
    up, down = "PWL(0 0 1n 0 2n {vdd})", "PWL(0 {vdd} 1n {vdd} 2n 0)"
    lines = ["Unit capacitances of the kit's devices", "", "Vhigh high 0 {vdd}"]
    names = []
    for index, model in enumerate(model_names):
        n = "pfet" not in model
        rail, ramp = ("0", up) if n else ("high", down)
        lines.append(f"Vgate{index} gate{index} 0 {ramp}")
        lines.append(f"Xgate{index} {rail} gate{index} {rail} {rail} {model} w=1 l={CALIBRATION_L:g}")
        names.append((f"gate_{index}", f"vgate{index}"))
        for case, (w, ad, pd) in enumerate(DRAINS):
            label = f"{index}_{case}"
            lines.append(f"Vdrain{label} drain{label} 0 {ramp}")
            lines.append(f"Xdrain{label} drain{label} {rail} {rail} {rail} {model} w={w:g} l={CALIBRATION_L:g} "
                         f"ad={ad:g} pd={pd:g} as=0 ps=0")
            names.append((f"drain_{label}", f"vdrain{label}"))
    lines += ["", ".control", "set num_threads=1", "tran 5p 3n 0 5p"]
    for name, source in names:
        lines += [f"meas tran charge integ i({source}) from=0 to=3n",
                  f"let value = abs(charge)/{vdd:g}",
                  f"echo \"{name} = $&value\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [name for name, _ in names]


def units_from(values, model_names):
    """Units of each model from the calibration charges (F)."""
    found = {}
    for index, model in enumerate(model_names):
        drains = [values[f"drain_{index}_{case}"] for case in range(len(DRAINS))]
        (w0, a0, p0), (_, a1, _), (_, _, p2), (w3, _, _) = DRAINS
        area = (drains[1] - drains[0]) / (a1 - a0)
        perimeter = (drains[2] - drains[0]) / (p2 - p0)
        width = (drains[3] - drains[0]) / (w3 - w0)
        found[model] = Units(values[f"gate_{index}"], area, perimeter, width)
        if min(found[model].__dict__.values()) <= 0:
            raise ReferenceError(f"{model}: a unit capacitance is not positive ({found[model]})")
    return found


def device_capacitance(device, terminal, units):
    """Capacitance that one terminal of a device adds to its net (F)."""
    unit = units.get(device.model)
    if unit is None:
        raise ReferenceError(f"{device.name}: no unit capacitances for {device.model}")
    if abs(device.l - CALIBRATION_L) > 1e-6:
        raise ReferenceError(f"{device.name}: L = {device.l} um, calibrated at {CALIBRATION_L} um only")
    if terminal == "g":
        return unit.gate * device.w
    if terminal in "ds":
        return unit.area * device.area[terminal] + unit.perimeter * device.perimeter[terminal] + unit.width * device.w
    return 0.0


def net_capacitance(netlist, net, units):
    """Wiring and device capacitance of one net of a cell (F), coupling counted in full."""
    total = sum(value for one, two, value in netlist.capacitors if net in (one, two) and one != two)
    for device in netlist.devices:
        total += sum(device_capacitance(device, terminal, units)
                     for terminal, name in device.terminals.items() if name == net and terminal != "b")
    return total


def joined(netlist, constants):
    """Nets joined to each other through devices held on by a constant gate.

    constants maps port nets held at a rail to 1 (high) or 0 (low). Returns
    {net: group} from a union of the channels of those devices.
    """
    group = {}

    def root(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for device in netlist.devices:
        level = constants.get(device.terminals["g"])
        on = level == (0 if "pfet" in device.model else 1)
        if level is not None and on:
            group[root(device.terminals["d"])] = root(device.terminals["s"])
    return root


@dataclass(frozen=True)
class Counted:
    probe: str              # node whose DC level stands for the net
    capacitance: float      # F
    what: str
    supply: str = "cell"    # cell, or drive for an input pin that the final driver charges


def counted_nets(key, units, folder=EXTRACTED):
    """Every net that the adder's own supply or its final drivers charge, with its capacitance.

    The adder's nets, its input pins with the final drivers' outputs, its
    outputs with the input pin of each load and the load nets that pin reaches
    through a device held on.
    """
    adder = ADDERS[key]
    cell = read_netlist(Path(folder) / f"{adder.cell}.spice", adder.cell)
    driver = read_netlist(Path(folder) / f"{DRIVER}.spice", DRIVER)
    rails = {adder.port("power"), adder.port("ground")} | {port for port, role in adder.roles.items()
                                                         if role in ("power", "ground")}
    found = []
    by_port = {port: role for port, role in adder.roles.items()}
    extra = {role: 0.0 for role in PINS + OUTPUTS}
    for pin in PINS:
        extra[pin] += net_capacitance(driver, "Y", units)

    loads = (("sumload", adder, {"a": "sum"}, {"b": 1, "ci": 0}),
             ("carryload", BY_CELL[adder.after], {"ci": "carry"}, {"a": 1, "b": 0}))
    for name, like, inputs, held in loads:
        netlist = read_netlist(Path(folder) / f"{like.cell}.spice", like.cell)
        constants = {like.port(role): level for role, level in held.items()}
        constants.update({port: 1 if role == "power" else 0 for port, role in like.roles.items()
                          if role in ("power", "ground")})
        root = joined(netlist, constants)
        for role, output in inputs.items():
            port = like.port(role)
            extra[output] += net_capacitance(netlist, port, units)
            nets = {net for device in netlist.devices for net in device.terminals.values()}
            for net in sorted(nets - set(netlist.ports)):
                if root(net) == root(port):
                    found.append(Counted(f"x{name}_{key}.{netlist.piece(net)}", net_capacitance(netlist, net, units),
                                         f"{like.cell} {net}, held on to {port}"))

    nets = sorted({net for device in cell.devices for net in device.terminals.values()} | set(cell.ports))
    for net in nets:
        if net in rails:
            continue
        role = by_port.get(net)
        capacitance = net_capacitance(cell, net, units)
        if role:
            found.append(Counted(f"{role}_{key}", capacitance + extra[role], f"{adder.cell} {net}",
                                 "drive" if role in PINS else "cell"))
        else:
            found.append(Counted(f"x{key}.{cell.piece(net)}", capacitance, f"{adder.cell} {net}"))
    return found


def levels_deck(key, probes, vdd):
    """DC level of every probe and the adder's supply current in each of the 8 states."""
    adder = ADDERS[key]
    flag = adder.inverted
    lines = [f"Levels of {adder.cell} in every state", "", "Vdd vdd 0 {vdd}"]
    lines += [f"Vsrc_{pin}{'_n' if flag else ''} src_{pin}{'_n' if flag else ''} 0 0" for pin in PINS]
    lines += [""] + circuit(adder) + ["", ".control", "set num_threads=1"]
    for state in range(8):
        for pin, level in bits(state).items():
            lines.append(f"alter vsrc_{pin}{'_n' if flag else ''} = {vdd * (level ^ flag):g}")
        lines.append("op")
        for index, probe in enumerate(probes):
            lines += [f"let value = v({probe})", f"echo \"level_{state}_{index} = $&value\""]
        lines += [f"let value = -i(vcell_{key})", f"echo \"current_{state} = $&value\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dynamic_power(nets, levels, vdd, states):
    """C V^2 f over the sequence: each rise of a net draws C times its rise times VDD (W)."""
    energy = 0.0
    for before, after in pairs(states):
        for index, net in enumerate(nets):
            rise = levels[(after, index)] - levels[(before, index)]
            if rise > 0:
                energy += net.capacitance * vdd * rise
    return energy / (len(states) * SLOT_NS * 1e-9)


def static_power(currents, vdd, states):
    """Supply current of each state, weighted by its share of the sequence (W)."""
    return sum(currents[state] for state in states) * vdd / len(states)


def held_currents(adder, corner_name, folder=CHAR):
    """{state: A} of the characteriser's currents 20 ns into each degraded state of a cell."""
    path = Path(folder) / adder.cell / f"{corner_name}.json"
    if not path.is_file():
        raise ReferenceError(f"no characterisation results at {path}; python3 -m ignis.characterise writes them")
    found = {}
    try:
        for entry in json.loads(path.read_text())["held_current_na"]:
            levels = {adder.roles[port]: int(level) for port, level in entry["state"].items()}
            state = next(state for state in range(8) if operands(adder, state) == levels)
            found[state] = float(entry["value"]) * 1e-9
    except (ValueError, KeyError, TypeError, AttributeError, StopIteration) as error:
        raise ReferenceError(f"{path}: no readable degraded-state currents ({error!r})") from None
    return found


@dataclass(frozen=True)
class Estimate:
    dynamic: float          # W, from the adder's own supply
    static: float           # W
    inputs: float           # W, from the final drivers' supply, their own nets left out
    nets: list


def estimate(key, corner_name, folder, netlists=EXTRACTED, states=None, char=CHAR):
    """Power of an adder in the bench from its counted capacitance and its static current.

    A degraded state's current is the characteriser's, 20 ns after the state
    is entered, since at DC the degraded node has crept up to the rail and
    the current is a thirtieth of it. Every other state takes its operating
    point's current.
    """
    entry = corner(corner_name)
    states = states or sequence()
    folder = Path(folder)
    named = sorted({device.model for cell in cells_of((key,))
                    for device in read_netlist(Path(netlists) / f"{cell}.spice", cell).devices})
    conditions = models(entry.process) + [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    text, names = calibration_deck(named, entry.vdd)
    try:
        units = units_from(parse(run(assemble(text, conditions), folder / "units"), names), named)
        nets = counted_nets(key, units, netlists)
        text = levels_deck(key, [net.probe for net in nets], entry.vdd)
        names = [f"level_{state}_{index}" for state in range(8) for index in range(len(nets))]
        names += [f"current_{state}" for state in range(8)]
        found = parse(run(assemble(text, header(corner_name, (key,), netlists)), folder / "levels"), names)
    except CharacteriseError as error:
        raise ReferenceError(str(error)) from None

    def part(supply):
        chosen = [index for index, net in enumerate(nets) if net.supply == supply]
        levels = {(state, place): found[f"level_{state}_{index}"]
                  for state in range(8) for place, index in enumerate(chosen)}
        return dynamic_power([nets[index] for index in chosen], levels, entry.vdd, states)

    currents = {state: found[f"current_{state}"] for state in range(8)}
    if ADDERS[key].cell != KIT_ADDER:
        currents.update(held_currents(ADDERS[key], corner_name, char))
    return Estimate(part("cell"), static_power(currents, entry.vdd, states), part("drive"), nets)


# ------------------------------------------------------------------------------
# Recorded figures
# ------------------------------------------------------------------------------

COLUMNS = ["corner", "cell", "sum_ps", "carry_ps", "power_uw", "drive_uw", "pdp_aj",
           "sum_ratio", "carry_ratio", "power_ratio", "pdp_ratio",
           "sum_vector", "sum_pin", "carry_vector", "carry_pin"]
RUN_PREFIX = "# run: "


def corners(path=LIMITS):
    return [entry["name"] for entry in tomllib.loads(Path(path).read_text()).get("corner", [])]


def rows_of(values):
    """Table rows of one corner's figures, fa_1 last, its ratios 1."""
    rows = []
    for key in COMPARED + (REFERENCE_KEY,):
        row = {"cell": ADDERS[key].cell}
        for column in COLUMNS[2:]:
            name = f"{key}_{column}"
            row[column] = 1.0 if key == REFERENCE_KEY and column.endswith("_ratio") else values[name]
        rows.append(row)
    return rows


def run_line(root=ROOT, written=("doc/reference.csv", "doc/datasheet/")):
    """Commit, machine and cores of the run, refused on a tree that differs from its commit.

    written names the files that the recording step itself rewrites.
    """
    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, text=True, capture_output=True)
        if result.returncode:
            raise ReferenceError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.rstrip()

    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith(tuple(written))]
    if changed:
        raise ReferenceError(f"the tree differs from its commit in {', '.join(changed[:4])}; "
                             "commit first, so the figures name the run that made them")
    model = "unknown processor"
    info = Path("/proc/cpuinfo")
    if info.is_file():
        found = re.search(r"^model name\s*:\s*(.+)$", info.read_text(), re.M)
        model = found[1].strip() if found else model
    cores = len(os.sched_getaffinity(0))
    return (f"commit {git('rev-parse', '--short=7', 'HEAD')}, {platform.node()}, {model}, "
            f"{cores} of {os.cpu_count()} cores, one ngspice thread a corner")


def check_run(folder, where, deck=DECK):
    """Refuse a run folder of another corner, or one older than the committed deck."""
    deck_run = Path(folder) / "run.sp"
    if not deck_run.is_file():
        raise ReferenceError(f"no deck at {deck_run}")
    first = deck_run.read_text().split("\n", 1)[0].strip()
    expected = f"* run at {where.process}, {where.vdd:g} V, {where.temp:g} C"
    if first != expected:
        raise ReferenceError(f"{deck_run} begins '{first}', where a run at {where.name} begins '{expected}'")
    if deck_run.stat().st_mtime < Path(deck).stat().st_mtime:
        raise ReferenceError(f"{deck_run} is older than {deck}; run the bench again")


def corner_logs(runs, read, deck=DECK):
    """{corner: figures} read by read(text) from signoff's run.log of a bench at every corner."""
    found = {}
    for name in corners():
        log = Path(runs) / name / "run.log"
        if not log.is_file():
            raise ReferenceError(f"no bench run at {log}; signoff run signoff/ignis.toml --only spec writes it")
        check_run(log.parent, corner(name), deck)
        try:
            found[name] = read(log.read_text())
        except ReferenceError as error:
            raise ReferenceError(f"{log}: {error}") from None
    return found


def write_results(out, title, command, deck_path, run, columns, rows):
    """A results file: banner, run line and one CSV row of figures for each corner and cell."""
    lines = ["# " + "-" * 78,
             f"# {Path(out).name}    {title}",
             "# " + "-" * 78,
             f"# Generated by {command} from signoff's runs of {deck_path}.",
             RUN_PREFIX + run,
             ",".join(columns)]
    for row in rows:
        lines.append(",".join([row["corner"], row["cell"]] + [f"{row[column]:.6g}" for column in columns[2:]]))
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def record(runs=SIGNOFF / "reference", out=RESULTS, run=None):
    """Write the figures of signoff's bench runs at every corner to the results file."""
    rows = []
    for name, values in corner_logs(runs, figures).items():
        rows += [{"corner": name, **row} for row in rows_of(values)]
    return write_results(out, "Reference bench figures of the adders and fa_1", "python3 -m ignis.reference record",
                         "benches/reference.sp", run or run_line(), COLUMNS, rows)


def read_results(path, columns, what, command):
    """(run, {(corner, cell): {column: value}}) of a results file; a missing or garbled one fails."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no {what} at {path}; {command} writes them")
    run, found = None, {}
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    for line in lines:
        if line.startswith(RUN_PREFIX):
            run = line[len(RUN_PREFIX):].strip()
    table = [line for line in lines if not line.startswith("#")]
    if not run or not table or table[0].split(",") != columns:
        raise ReferenceError(f"{path}: no run line or no header {','.join(columns)}")
    for number, row in enumerate(csv.reader(table[1:]), 2):
        if len(row) != len(columns):
            raise ReferenceError(f"{path}: row {number} has {len(row)} fields, not {len(columns)}")
        try:
            values = {column: float(value) for column, value in zip(columns[2:], row[2:])}
        except ValueError:
            raise ReferenceError(f"{path}: row {number} is garbled: {','.join(row)}") from None
        if any(value != value for value in values.values()):
            raise ReferenceError(f"{path}: row {number} holds a value that is not a number")
        if (row[0], row[1]) in found:
            raise ReferenceError(f"{path}: {row[1]} at {row[0]} is given twice")
        found[(row[0], row[1])] = values
    return run, found


def results(path=RESULTS):
    return read_results(path, COLUMNS, "reference bench figures", "python3 -m ignis.reference record")


# ------------------------------------------------------------------------------
# Figures of the reference document
# ------------------------------------------------------------------------------

def document_tables(path=DOCUMENT):
    """{number: (caption, heads, rows)} of the document's tables, rows as lists of cells."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no reference document at {path}")
    found, number, caption, lines = {}, None, None, path.read_text().splitlines()
    for index, line in enumerate(lines):
        title = re.fullmatch(r"TABLE ([IVX]+)", line.strip())
        if title:
            number, caption = title[1], lines[index + 1].strip() if index + 1 < len(lines) else ""
            found[number] = (caption, [], [])
            continue
        if number and line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if all(set(cell) <= set("-: ") for cell in cells):
                continue
            heads, rows = found[number][1], found[number][2]
            (rows if heads else heads).extend([cells] if heads else cells)
        elif number and found[number][1] and line.strip():
            number = None
    return found


def document_process(path=DOCUMENT):
    """(feature um, supply V) of the document's simulations, as its introduction gives them."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no reference document at {path}")
    found = re.search(r"Using ([0-9.]+) \S*m bulk technology with ([0-9.]+) V supply", path.read_text())
    if not found:
        raise ReferenceError(f"{path}: no process and supply in its introduction")
    return found[1], found[2]


def document_figures(path=DOCUMENT):
    """Gate-level figures of the document's adders (its Table I): {design: {column: value}}."""
    tables = document_tables(path)
    if "I" not in tables:
        raise ReferenceError(f"{path}: no TABLE I")
    caption, heads, rows = tables["I"]
    wanted = {"power_uw": "Power", "sum_ps": "Sum Delay", "carry_ps": "Carry Delay", "pdp_aj": "PDP"}
    columns = {}
    for column, start in wanted.items():
        match = [index for index, head in enumerate(heads) if head.startswith(start)]
        if len(match) != 1:
            raise ReferenceError(f"{path}: TABLE I has no single column '{start}' in {heads}")
        columns[column] = match[0]
    found = {}
    for row in rows:
        try:
            found[row[0]] = {column: float(row[index]) for column, index in columns.items()}
        except (IndexError, ValueError):
            raise ReferenceError(f"{path}: TABLE I row is garbled: {row}") from None
    if not found:
        raise ReferenceError(f"{path}: TABLE I has no rows")
    return found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command(argv, bench, deck, record, runs, results):
    """The deck and record commands of a bench module."""
    parser = argparse.ArgumentParser(prog=f"python3 -m ignis.{bench}",
                                     description=f"Write the {bench} bench, or record its figures.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench deck")
    write.add_argument("--out", default=ROOT / "benches" / f"{bench}.sp", help="path of the deck")
    keep = commands.add_parser("record", help="record the figures of signoff's last run of the bench")
    keep.add_argument("--runs", default=runs, help="folder of CORNER/run.log")
    keep.add_argument("--out", default=results, help="results file")
    options = parser.parse_args(argv)
    try:
        if options.command == "deck":
            path = Path(options.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck())
            print(f"wrote {path}")
        else:
            print(f"wrote {record(options.runs, options.out)}")
    except (ReferenceError, cdl.SchematicError) as error:
        print(f"ignis.{bench}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command(argv, "reference", deck, record, SIGNOFF / "reference", RESULTS)


if __name__ == "__main__":
    sys.exit(main())
