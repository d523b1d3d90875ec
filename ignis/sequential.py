# ------------------------------------------------------------------------------
# sequential.py    Flip-flop characterisation in ngspice
# ------------------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cdl
from .characterise import (CONFIG, KIT_MODE, MODELS, CharacteriseError, Integration, check_errors,
                           corner, parse, shown, simulator_seconds)

# ------------------------------------------------------------------------------
# Table index and search rules
# ------------------------------------------------------------------------------

SLEWS_NS = (0.01, 0.027, 0.075, 0.2, 0.55, 1.5)
LOADS_PF = (0.0005, 0.0015, 0.004, 0.012, 0.035, 0.1)
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 1.5)  # data and clock, and each pulse's own pin
CONSTRAINT_LOAD_PF = 0.0015             # on Q and QN while a constraint or width is searched

FIRST_RANGE_NS = (-1.0, 1.0)
FIRST_STEPS = 12
NEIGHBOUR_HALF_NS = 0.05
NEIGHBOUR_STEPS = 8
FINE_STEPS = 2                  # the last steps of a bisection run with FINE_STEP_NS
CONFIRM_STEPS = 8               # fine probes that may raise a passing end found by a coarse one
FINE_STEP_NS = 0.002
FINE_REACH_NS = 0.02            # the fine steps reach this far either side of what decides a probe
FINE_SHARE = 0.2                # and over this share of an edge's ramp either side of its 50% point
PUSH_OUT = 1.10                 # clock-to-Q may grow by 10% over its settled value
PULSE_RANGE_NS = 2.0            # a width is searched from its ramp to the ramp plus this

RAIL_SHARE = 0.10               # an output this close to its rail has reached it
SETTLE_NS = 1.5                 # time for Q to settle after a clock or reset edge, plus the ramps
SETTLE_NS_PER_PF = 60.0         # and this much more per pF of load in the delay sweeps
MARGIN_NS = 0.1
STEP_NS = 0.05                  # longest time step of the delay transients
PROBE_STEP_NS = 0.25            # longest time step of a probe outside its fine steps
SLOW_RAMP_NS = 1.0              # and of a probe holding a ramp this long or longer
SLOW_STEP_NS = 0.05

# A probe starts from a stored value by holding the slave node, in place of a clock cycle
HOLD_NS = 0.1                   # the hold lasts this long, then releases over HOLD_RAMP_NS
HOLD_RAMP_NS = 0.02
HOLD_SETTLE_NS = 0.3            # Q is judged at its rail this long after the release
HOLD_SIEMENS = 0.01
SENTINEL = "@probed"
KEEP_OFFSET_V = 1e-3            # a kept node further than this from its rail is fought by the cell

# A probe asks only which side of a threshold it lies, so the truncation error may
# be looser than the delay sweep's. At trtol 1 the stand-in flip-flop's
# clock-to-Q moved by 0.1 ps against trtol 0.3, at about half the time a probe.
PROBE = Integration("trap", 1.0)


def ramp_ns(slew):
    return slew / 0.6


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

class Bisection:
    """Least passing value in (low, high], for a probe that passes above a threshold.

    The ends are never probed. When every probe gives the same result the
    threshold lies at or past an end, which is a miss, unless the low end is a
    floor below which no value exists (a pulse narrower than its ramp).
    """

    def __init__(self, low, high, steps, floor=False):
        if not low < high or steps < 1:
            raise CharacteriseError(f"bisection over {low:g} to {high:g} in {steps} steps")
        self.low, self.high, self.steps, self.floor = low, high, steps, floor
        self.resolution = (high - low) / 2 ** steps
        self.results = []
        self.confirmed = False
        self.raised = 0

    @property
    def bisected(self):
        return len(self.results) >= self.steps

    @property
    def done(self):
        return self.bisected and (self.missed or self.confirmed)

    @property
    def fine(self):
        return self.steps - len(self.results) <= FINE_STEPS

    def probe(self):
        # A passing end found by a coarse probe alone is probed again with fine steps.
        return self.high if self.bisected else (self.low + self.high) / 2

    def record(self, passed):
        value, confirming, fine = self.probe(), self.bisected, self.fine
        self.results.append(bool(passed))
        if passed:
            self.high = value
            self.confirmed = fine
        elif confirming:
            self.raised += 1
            if self.raised > CONFIRM_STEPS:
                raise CharacteriseError(f"the passing end failed with fine steps {self.raised} times, "
                                        f"last at {value:.6g} ns")
            self.low, self.high = value, value + self.resolution
        else:
            self.low = value

    @property
    def missed(self):
        if not self.bisected:
            return False
        bisection = self.results[:self.steps]
        if all(bisection):
            return not self.floor
        return not any(bisection)


class Search:
    """One table entry: a bisection over a bracket, widened once on a miss, then failure."""

    def __init__(self, name, bracket, steps, wide=None, wide_steps=FIRST_STEPS, floor=None):
        self.name = name
        self.floor = floor
        self.wide, self.wide_steps = wide, wide_steps
        self.widened = False
        self.current = self._bisection(bracket, steps)
        self.probes = 0

    def _bisection(self, bracket, steps):
        low, high = bracket
        if self.floor is not None and low <= self.floor:
            return Bisection(self.floor, high, steps, floor=True)
        return Bisection(low, high, steps)

    @property
    def done(self):
        return self.current.done and not self.current.missed

    def probe(self):
        """(value, fine) of the next probe."""
        if self.done:
            raise CharacteriseError(f"{self.name}: the search has ended")
        return self.current.probe(), self.current.fine

    def record(self, passed):
        try:
            self.current.record(passed)
        except CharacteriseError as error:
            raise CharacteriseError(f"{self.name}: {error}") from None
        self.probes += 1
        if self.current.missed:
            side = "passed" if self.current.results[0] else "failed"
            bracket = f"{self.current.low:.4g} to {self.current.high:.4g} ns"
            if self.widened or self.wide is None:
                raise CharacteriseError(f"{self.name}: every probe {side} again, so the bracket missed "
                                        f"(last {bracket})")
            self.widened = True
            self.current = self._bisection(self.wide, self.wide_steps)

    @property
    def value(self):
        """The passing end of the last bracket."""
        if not self.done:
            raise CharacteriseError(f"{self.name}: the search has not ended")
        return self.current.high


def first_search(name):
    return Search(name, FIRST_RANGE_NS, FIRST_STEPS)


def neighbour_search(name, found):
    bracket = (found - NEIGHBOUR_HALF_NS, found + NEIGHBOUR_HALF_NS)
    return Search(name, bracket, NEIGHBOUR_STEPS, wide=FIRST_RANGE_NS)


def pulse_search(name, ramp, previous=None):
    """A width at a pin slew whose ramp is ramp (ns); previous is (width, ramp) of a neighbour."""
    wide = (ramp, ramp + PULSE_RANGE_NS)
    if previous is None:
        return Search(name, wide, FIRST_STEPS, floor=ramp)
    centre = previous[0] + ramp - previous[1]
    return Search(name, (centre - NEIGHBOUR_HALF_NS, centre + NEIGHBOUR_HALF_NS), NEIGHBOUR_STEPS,
                  wide=wide, floor=ramp)


def worse(first, second):
    """The greater of two constraints or widths, whichever comes first."""
    return first if first >= second else second


def run_together(searches, probe):
    """Drive searches side by side; probe({name: (value, fine)}) runs one transient and gives {name: passed}."""
    transients = 0
    while True:
        active = {search.name: search for search in searches if not search.done}
        if not active:
            return transients
        results = probe({name: search.probe() for name, search in active.items()})
        transients += 1
        for name, search in active.items():
            if name not in results:
                raise CharacteriseError(f"{name}: the probe gave no result")
            search.record(results[name])


def table_order(rows, columns):
    """Grid points in an order in which each after the first has a searched neighbour."""
    order = []
    for i in range(rows):
        cells = range(columns) if i % 2 == 0 else reversed(range(columns))
        order += [(i, j) for j in cells]
    return order


def neighbour(point, found):
    """Starting value of a point from the searched points next to it.

    Where a corner of three searched points is known, the plane through them
    is carried over, since a constraint moves with both slews at once.
    """
    i, j = point
    for di, dj in ((0, -1), (0, 1)):
        side, above, corner = (i + di, j + dj), (i - 1, j), (i - 1, j + dj)
        if side in found and above in found and corner in found:
            return found[side] + found[above] - found[corner]
    for other in ((i, j - 1), (i, j + 1), (i - 1, j)):
        if other in found:
            return found[other]
    return None


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

class Wave:
    """A straight-ramp PWL source, edges given by their 50% time (ns) and ramp (ns)."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def to(self, level, middle, ramp):
        if level == self.level:
            return
        start, end = middle - ramp / 2, middle + ramp / 2
        if start <= self.points[-1][0]:
            raise CharacteriseError(f"edges at {self.points[-1][0]:.4g} and {start:.4g} ns overlap")
        self.points += [(start, self.level), (end, level)]
        self.level = level

    def start(self, level):
        """Sets the level at time zero, before any edge."""
        if len(self.points) > 1:
            raise CharacteriseError("the starting level is set after an edge")
        self.level = level
        self.points = [(0.0, level)]

    def alter(self, source, vdd, stop):
        points = self.points + ([(stop, self.level)] if stop > self.points[-1][0] else [])
        text = " ".join(f"{t * 1e-9:.12g} {level * vdd:g}" for t, level in points)
        return f"alter @{source}[pwl] = [ {text} ]"


@dataclass(frozen=True)
class Flop:
    """Pin names of a D flip-flop with active-low clear, in the cell's port order."""
    cell: str
    ports: tuple
    data: str = "D"
    clock: str = "CLK"
    reset: str = "RESET_B"
    q: str = "Q"
    qn: str = "QN"
    power: str = "VPWR"
    ground: str = "VGND"
    slave: str = "S"            # internal node at the complement of Q while CLK is low
    master: str = "M"           # internal node at the level of Q while CLK is high

    @property
    def inputs(self):
        return (self.data, self.clock, self.reset)


class Schedule:
    """The sources of one transient, built window by window, and the checks that judge it."""

    def __init__(self, flop, settle=SETTLE_NS):
        self.flop = flop
        self.settle = settle
        self.waves = {flop.data: Wave(0), flop.clock: Wave(0), flop.reset: Wave(1)}
        self.hold = {"gate": Wave(0), "level": Wave(0)}
        self.longest = 0.0      # longest ramp (ns)
        self.now = MARGIN_NS
        self.checks = []        # (result name, output, time ns, wanted level, kind)
        self.measures = []      # (name, meas text)
        self.critical = []      # (start, end) ns, where the fine steps apply

    def edge(self, pin, level, middle, ramp):
        self.waves[pin].to(level, middle, ramp)
        self.longest = max(self.longest, ramp)

    def capture(self, value, clock_ramp, data_ramp):
        """A clock edge that stores value with a generous setup; returns its 50% time."""
        flop = self.flop
        self.edge(flop.data, value, self.now + data_ramp / 2, data_ramp)
        self.now += data_ramp + SETTLE_NS / 2
        rise = self.now + clock_ramp / 2
        self.edge(flop.clock, 1, rise, clock_ramp)
        self.now = rise + clock_ramp / 2 + self.settle
        self.edge(flop.clock, 0, self.now + clock_ramp / 2, clock_ramp)
        self.now += clock_ramp + MARGIN_NS
        return rise

    def store(self, value, data_ramp):
        """Q set to value with CLK low by holding the slave node, and D moved to value.

        At time zero the hold applies to the operating point, so the first window
        needs no edge at all. Later windows hold the node while the flop is
        otherwise idle, which costs one output edge in place of a clock cycle.
        """
        flop, level = self.flop, 1 - value
        if len(self.waves[flop.data].points) == 1 and len(self.hold["gate"].points) == 1:
            self.waves[flop.data].start(value)
            self.hold["level"].start(level)
            self.hold["gate"].start(1)
            release = HOLD_NS
        else:
            self.edge(flop.data, value, self.now + data_ramp / 2, data_ramp)
            self.hold["level"].to(level, self.now + HOLD_RAMP_NS / 2, HOLD_RAMP_NS)
            self.hold["gate"].to(1, self.now + 1.5 * HOLD_RAMP_NS, HOLD_RAMP_NS)
            release = self.now + 2 * HOLD_RAMP_NS + max(HOLD_NS, data_ramp)
        self.hold["gate"].to(0, release + HOLD_RAMP_NS / 2, HOLD_RAMP_NS)
        self.now = release + HOLD_RAMP_NS + HOLD_SETTLE_NS
        self.judge("stored", value, self.now)

    def decide(self, middle, ramp):
        """An edge that decides a probe: the fine steps cover its middle part."""
        reach = FINE_SHARE * ramp + FINE_REACH_NS
        self.critical.append((middle - reach, middle + reach))

    def judge(self, name, wanted, at, settled=None):
        """Q and QN at their wanted levels by at (ns), and past the 50% point by settled (ns) if given."""
        flop = self.flop
        for output, level in ((flop.q, wanted), (flop.qn, 1 - wanted)):
            self.checks.append((name, output, at, level, "rail"))
            if settled is not None:
                self.checks.append((name, output, settled[output], level, "half"))

    def stop(self):
        return self.now + MARGIN_NS

    def last_check(self):
        """End of a probe that needs nothing after its last check."""
        return max(at for _, _, at, _, _ in self.checks) + MARGIN_NS


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def fine_source(regions, stop):
    """Corners every FINE_STEP_NS over each region, so no step there is longer."""
    points = [0.0]
    for start, end in sorted(regions):
        if end <= points[-1]:
            continue
        t = max(start, points[-1] + FINE_STEP_NS)
        while t <= end:
            points.append(t)
            t += FINE_STEP_NS
    points.append(max(stop, points[-1] + FINE_STEP_NS))
    text = " ".join(f"{t * 1e-9:.12g} {(index % 2) * 1e-3:g}" for index, t in enumerate(points))
    return f"alter @vfine[pwl] = [ {text} ]"


class Prober:
    """One ngspice session of a flip-flop at one corner, taking one transient at a time."""

    def __init__(self, flop, the_corner, netlist, folder, integration=PROBE):
        self.flop = flop
        self.corner = the_corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.integration = integration
        self.count = 0
        self.log = []
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(self.deck())
        (self.folder / ".spiceinit").write_text(KIT_MODE)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH") from None
        self.read_until(SENTINEL + ".0")

    def deck(self):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise CharacteriseError("PDK_ROOT is not set")
        models = Path(pdk) / MODELS
        if not models.is_file():
            raise CharacteriseError(f"no models at {models}")
        if not self.netlist.is_file():
            raise CharacteriseError(f"no netlist at {self.netlist}")
        flop, vdd = self.flop, self.corner.vdd
        lines = [f"* {flop.cell} sequential characterisation at {self.corner.name}",
                 f".lib \"{models}\" {self.corner.process}",
                 f".include \"{self.netlist.resolve()}\"",
                 f".temp {self.corner.temp:g}",
                 f".option klu method={self.integration.method} reltol=1e-3 chgtol=1e-16 "
                 f"trtol={self.integration.truncation:g} abstol={vdd * 1e-9:.4g}",
                 "",
                 f"Vpower {flop.power} 0 {vdd:g}",
                 f"Vground {flop.ground} 0 0"]
        for pin in flop.inputs:
            lines.append(f"Vin_{pin} {pin} 0 PWL(0 0 1n 0)")
        # The fine steps are forced only where a probe is decided, by the corners of this source.
        lines += ["Vfine fine 0 PWL(0 0 1n 0)", "Rfine fine 0 1meg"]
        lines.append(f"Xcell {' '.join(flop.ports)} {flop.cell}")
        # Holding the slave node sets the stored value; the gate is off outside a store.
        slave = f"xcell.{flop.slave.lower()}"
        lines += ["Vhold_gate hold_gate 0 PWL(0 0 1n 0)", "Vhold_level hold_level 0 PWL(0 0 1n 0)",
                  f"Bhold {slave} 0 I = v(hold_gate) * (v({slave}) - v(hold_level)) * {HOLD_SIEMENS / vdd:g}"]
        # The keepers set the stored value at an operating point, on the master's node too while CLK
        # is high. They draw from the cell's own rails, so a kept node's leakage still reaches Vpower
        # as it would through the cell's own devices.
        siemens = f"{HOLD_SIEMENS / vdd:g}"
        master = f"xcell.{flop.master.lower()}"
        high, low = f"v(hold_level) / {vdd:g}", f"(1 - v(hold_level) / {vdd:g})"
        lines += ["Vkeep keep 0 0", "Vkeep_master keep_master 0 0"]
        for name, gate, node, up, down in (("", "keep", slave, high, low), ("_master", "keep_master", master, low, high)):
            lines += [f"Bkeep_up{name} {flop.power} {node} I = v({gate}) * {up} * "
                      f"(v({flop.power}) - v({node})) * {siemens}",
                      f"Bkeep_down{name} {node} {flop.ground} I = v({gate}) * {down} * "
                      f"(v({node}) - v({flop.ground})) * {siemens}"]
        for output in (flop.q, flop.qn):
            lines.append(f"Cload_{output} {output} 0 {CONSTRAINT_LOAD_PF:g}p")
        lines += ["", ".control", "set num_threads=1", f"echo \"{SENTINEL}.0\"", ".endc", ".end", ""]
        return "\n".join(lines)

    def read_until(self, sentinel):
        text = []
        for line in self.process.stdout:
            text.append(line)
            if line.strip() == sentinel:
                self.log.extend(text)
                return "".join(text)
        self.process.wait()
        self.log.extend(text)
        self.save()
        raise CharacteriseError(f"ngspice stopped (exit {self.process.returncode}), see {self.folder / 'ngspice.log'}")

    def run(self, schedule, fine=False, load_pf=CONSTRAINT_LOAD_PF, extra=(), probe=False):
        """Run one transient; gives {measurement: value}. A probe ends after its last check."""
        self.count += 1
        vdd = self.corner.vdd
        stop = schedule.last_check() if probe else schedule.stop()
        step = STEP_NS
        if probe:
            # A 0.25 ns step put the hold entries at 1.5 ns slews 6 to 13 ps below a 1 ps re-simulation.
            step = SLOW_STEP_NS if schedule.longest >= SLOW_RAMP_NS else PROBE_STEP_NS
        if self.integration.max_step:
            step = self.integration.max_step * 1e9
        lines = [wave.alter(f"vin_{pin.lower()}", vdd, stop) for pin, wave in schedule.waves.items()]
        lines += [wave.alter(f"vhold_{name}", vdd, stop) for name, wave in schedule.hold.items()]
        lines.append(fine_source(schedule.critical if fine else [], stop))
        lines += [f"alter cload_{output.lower()} = {load_pf * 1e-12:.6g}" for output in (self.flop.q, self.flop.qn)]
        lines.append(f"tran {step * 1e-9:.4g} {stop * 1e-9:.9g} 0 {step * 1e-9:.4g}")
        expected = []
        for index, (name, output, at, _, kind) in enumerate(schedule.checks):
            key = f"p{self.count}.{index}"
            lines += [f"meas tran c{index} FIND v({output.lower()}) AT={at * 1e-9:.12g}",
                      f"echo \"{key} = $&c{index}\""]
            expected.append(key)
        for index, (name, text) in enumerate(list(schedule.measures) + list(extra)):
            key = f"p{self.count}.{name}"
            lines += [f"meas tran x{index} {text}", f"echo \"{key} = $&x{index}\""]
            expected.append(key)
        lines += ["destroy all", f"echo \"{SENTINEL}.{self.count}\""]
        self.process.stdin.write("\n".join(lines) + "\n")
        self.process.stdin.flush()
        text = self.read_until(f"{SENTINEL}.{self.count}")
        check_errors(text, self.folder)
        values = parse(text, expected)
        return {key.split(".", 1)[1]: value for key, value in values.items()}

    def leakage(self, state):
        """Leakage (W) from VPWR at the operating point of state, {pin: level} of the inputs and Q."""
        flop, vdd = self.flop, self.corner.vdd
        self.count += 1
        lines = []
        for pin in flop.inputs:
            wave = Wave(state[pin])
            lines.append(wave.alter(f"vin_{pin.lower()}", vdd, 1.0))
        level = Wave(1 - state[flop.q])
        lines += [level.alter("vhold_level", vdd, 1.0), Wave(0).alter("vhold_gate", vdd, 1.0),
                  f"alter vkeep dc = {vdd:g}", f"alter vkeep_master dc = {vdd * state[flop.clock]:g}", "op",
                  f"let leak = -{vdd:g} * i(vpower)",
                  f"let kept = v(xcell.{flop.slave.lower()})",
                  f"let kept_master = v(xcell.{flop.master.lower()})"]
        keys = {"leak": "leak", "kept": "kept", "kept_master": "kept_master"}
        for output in (flop.q, flop.qn):
            lines.append(f"let level_{output.lower()} = v({output.lower()})")
            keys[output] = f"level_{output.lower()}"
        for name, vector in keys.items():
            lines.append(f"echo \"o{self.count}.{name} = $&{vector}\"")
        lines += ["alter vkeep dc = 0", "alter vkeep_master dc = 0", "destroy all", f"echo \"{SENTINEL}.{self.count}\""]
        self.process.stdin.write("\n".join(lines) + "\n")
        self.process.stdin.flush()
        text = self.read_until(f"{SENTINEL}.{self.count}")
        check_errors(text, self.folder)
        values = parse(text, [f"o{self.count}.{name}" for name in keys])
        values = {name: values[f"o{self.count}.{name}"] for name in keys}
        shown_state = " ".join(f"{pin}={level}" for pin, level in state.items())
        for output, wanted in ((flop.q, state[flop.q]), (flop.qn, 1 - state[flop.q])):
            if abs(values[output] / vdd - wanted) > RAIL_SHARE:
                raise CharacteriseError(f"{output} of {flop.cell} was at {values[output]:.3g} V at the operating "
                                        f"point of {shown_state}")
        kept = [(flop.slave, "kept", 1 - state[flop.q])]
        if state[flop.clock]:
            kept.append((flop.master, "kept_master", state[flop.q]))
        for node, name, wanted in kept:
            if abs(values[name] - wanted * vdd) > KEEP_OFFSET_V:
                raise CharacteriseError(f"node {node} of {flop.cell} was at {values[name]:.4g} V at the "
                                        f"operating point of {shown_state}, so the cell fought its keeper")
        return values["leak"]

    def verdicts(self, schedule, values):
        """{window: passed} from a run's checks; a stored value that did not hold fails the run."""
        vdd, passed = self.corner.vdd, {}
        for index, (name, output, at, wanted, kind) in enumerate(schedule.checks):
            level = values[str(index)] / vdd
            if kind == "rail":
                good = abs(level - wanted) <= RAIL_SHARE
            else:
                good = level > 0.5 if wanted else level < 0.5
            if name == "stored" and not good:
                raise CharacteriseError(f"{output} of {self.flop.cell} was at {level * vdd:.3g} V at {at:.4g} ns "
                                        f"after its stored value {wanted} was held on node {self.flop.slave}")
            passed[name] = passed.get(name, True) and good
        return {name: value for name, value in passed.items() if name != "stored"}

    def cpu_seconds(self):
        """CPU time of the running ngspice session, from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise CharacteriseError("cannot read the ngspice session's CPU time") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.save()

    def save(self):
        (self.folder / "ngspice.log").write_text("".join(self.log))


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def half(vdd):
    return f"{vdd / 2:.6g}"


def delay_schedule(flop, clock_slew, load_pf, data_slew=0.01):
    """Q rises on one clock edge and falls on the next, each after a settled capture."""
    schedule = Schedule(flop, SETTLE_NS + SETTLE_NS_PER_PF * load_pf)
    clock_ramp, data_ramp = ramp_ns(clock_slew), ramp_ns(data_slew)
    schedule.capture(0, clock_ramp, data_ramp)
    edges = [schedule.capture(1, clock_ramp, data_ramp), schedule.capture(0, clock_ramp, data_ramp)]
    return schedule, edges


def delay_measures(flop, vdd, edges, input_pin, input_edges):
    """Delay and 20-80% slew of Q and QN after each edge, and the input's charge over each edge."""
    measures = []
    low, high, mid = f"{vdd * 0.2:.6g}", f"{vdd * 0.8:.6g}", half(vdd)
    for number, (at, direction) in enumerate(zip(edges, input_edges), 1):
        start = f"{(at - 0.5 * MARGIN_NS) * 1e-9:.12g}"
        for output, moves in ((flop.q, "rise" if number == 1 else "fall"), (flop.qn, "fall" if number == 1 else "rise")):
            lead, trail = (low, high) if moves == "rise" else (high, low)
            measures += [
                (f"{output}.d{number}", f"TRIG v({input_pin.lower()}) VAL={mid} TD={start} {direction}=1 "
                                        f"TARG v({output.lower()}) VAL={mid} TD={start} {moves.upper()}=1"),
                (f"{output}.s{number}", f"TRIG v({output.lower()}) VAL={lead} TD={start} {moves.upper()}=1 "
                                        f"TARG v({output.lower()}) VAL={trail} TD={start} {moves.upper()}=1"),
            ]
    return measures


def clock_delays(prober, clock_slew, load_pf, fine=False, supplied=None):
    """{(output, edge): (delay, slew)} in ns of CLK to Q and QN, and the clock pin's charge per edge (pC).

    A dict given as supplied takes, for "rise" (Q rising) and "fall", the energy (J)
    that VPWR gives from the start of that clock edge to the start of the clock's fall,
    and the length (s) of that window.
    """
    flop, vdd = prober.flop, prober.corner.vdd
    schedule, edges = delay_schedule(flop, clock_slew, load_pf)
    schedule.measures = delay_measures(flop, vdd, edges, flop.clock, ("RISE", "RISE"))
    ramp = ramp_ns(clock_slew)
    schedule.measures += [("qclk", f"INTEG i(vin_{flop.clock.lower()}) FROM={(edges[0] - ramp) * 1e-9:.12g} "
                                   f"TO={(edges[0] + ramp) * 1e-9:.12g}")]
    windows = {edge: (at - ramp / 2, at + ramp / 2 + schedule.settle) for edge, at in zip(("rise", "fall"), edges)}
    if supplied is not None:
        schedule.measures += [(f"supply.{edge}", f"INTEG i(vpower) FROM={start * 1e-9:.12g} TO={end * 1e-9:.12g}")
                              for edge, (start, end) in windows.items()]
    values = prober.run(schedule, fine, load_pf)
    if supplied is not None:
        for edge, (start, end) in windows.items():
            supplied[edge] = (-vdd * values[f"supply.{edge}"], (end - start) * 1e-9)
    found = {}
    for number, (q_edge, qn_edge) in ((1, ("rise", "fall")), (2, ("fall", "rise"))):
        found[(flop.q, q_edge)] = (values[f"{flop.q}.d{number}"] * 1e9, values[f"{flop.q}.s{number}"] * 1e9)
        found[(flop.qn, qn_edge)] = (values[f"{flop.qn}.d{number}"] * 1e9, values[f"{flop.qn}.s{number}"] * 1e9)
    return found, -values["qclk"] * 1e12 / vdd


def reset_delays(prober, reset_slew, load_pf):
    """{(output, edge): (delay, slew)} in ns from RESET_B falling, with Q stored high before."""
    flop, vdd = prober.flop, prober.corner.vdd
    schedule = Schedule(flop, SETTLE_NS + SETTLE_NS_PER_PF * load_pf)
    ramp = ramp_ns(reset_slew)
    schedule.capture(1, ramp_ns(0.01), ramp_ns(0.01))
    fall = schedule.now + ramp / 2
    schedule.edge(flop.reset, 0, fall, ramp)
    schedule.now = fall + ramp / 2 + schedule.settle
    rise = schedule.now + ramp / 2
    schedule.edge(flop.reset, 1, rise, ramp)
    schedule.now = rise + ramp / 2 + MARGIN_NS
    low, high, mid = f"{vdd * 0.2:.6g}", f"{vdd * 0.8:.6g}", half(vdd)
    start = f"{(fall - ramp) * 1e-9:.12g}"
    schedule.measures = [
        ("qreset", f"INTEG i(vin_{flop.reset.lower()}) FROM={start} TO={(fall + ramp) * 1e-9:.12g}")]
    for output, moves, lead, trail in ((flop.q, "FALL", high, low), (flop.qn, "RISE", low, high)):
        schedule.measures += [
            (f"{output}.d", f"TRIG v({flop.reset.lower()}) VAL={mid} TD={start} FALL=1 "
                            f"TARG v({output.lower()}) VAL={mid} TD={start} {moves}=1"),
            (f"{output}.s", f"TRIG v({output.lower()}) VAL={lead} TD={start} {moves}=1 "
                            f"TARG v({output.lower()}) VAL={trail} TD={start} {moves}=1")]
    values = prober.run(schedule, False, load_pf)
    found = {(flop.q, "fall"): (values[f"{flop.q}.d"] * 1e9, values[f"{flop.q}.s"] * 1e9),
             (flop.qn, "rise"): (values[f"{flop.qn}.d"] * 1e9, values[f"{flop.qn}.s"] * 1e9)}
    return found, values["qreset"] * 1e12 / vdd


# ------------------------------------------------------------------------------
# Leakage and internal energy
# ------------------------------------------------------------------------------

def leakage_states(flop):
    """Every state of the inputs and Q, {pin: level}; Q is low while RESET_B is."""
    states = []
    for reset in (0, 1):
        for clock in (0, 1):
            for data in (0, 1):
                for q in ((0, 1) if reset else (0,)):
                    states.append({flop.data: data, flop.clock: clock, flop.reset: reset, flop.q: q})
    return states


def state_key(flop, state):
    return "".join(str(state[pin]) for pin in (*flop.inputs, flop.q))


def leakage_table(prober):
    """{state key: leakage (W)} over leakage_states."""
    return {state_key(prober.flop, state): prober.leakage(state) for state in leakage_states(prober.flop)}


def clock_energy(flop, vdd, supplied, leakage, load_pf):
    """Internal energy (pJ) of each output on CLK's rising edge, {(output, edge): pJ}.

    The energy of a window is shared equally by Q and QN, which both move, after
    the window's leakage and the charge of the rising output's load are taken off.
    """
    if set(supplied) != {"rise", "fall"}:
        raise CharacteriseError(f"supply energy of {flop.cell} for {sorted(supplied)}, not the rise and the fall of Q")
    found = {}
    for edge, stored in (("rise", 1), ("fall", 0)):
        energy, seconds = supplied[edge]
        after = {flop.data: stored, flop.clock: 1, flop.reset: 1, flop.q: stored}
        energy -= leakage[state_key(flop, after)] * seconds
        energy -= load_pf * 1e-12 * vdd * vdd
        for output in (flop.q, flop.qn):
            found[(output, edge_of(output, flop, stored))] = energy / 2 * 1e12
    return found


def pin_schedule(flop, slew):
    """Each input's rising and falling edge at slew, with Q and QN steady.

    Gives the schedule and its windows as (pin, edge, start, end, state after).
    CLK moves with D at Q, and D and RESET_B move with CLK low, at each stored value
    that leaves Q steady.
    """
    schedule = Schedule(flop)
    ramp, fast = ramp_ns(slew), ramp_ns(0.01)
    state = {flop.data: 0, flop.clock: 0, flop.reset: 1, flop.q: 0}
    windows = []

    def move(pin, level, pin_ramp, measured):
        start = schedule.now
        schedule.edge(pin, level, start + pin_ramp / 2, pin_ramp)
        schedule.now = start + pin_ramp + SETTLE_NS
        state[pin] = level
        if pin == flop.clock and level:
            state[flop.q] = state[flop.data]
        if pin == flop.reset and not level:
            state[flop.q] = 0
        if measured:
            windows.append((pin, "rise" if level else "fall", start, schedule.now, dict(state)))
            schedule.judge(f"{pin}.{len(windows)}", state[flop.q], schedule.now)

    schedule.store(0, fast)
    for q in (0, 1):
        if q:
            move(flop.data, 1, fast, False)
            move(flop.clock, 1, fast, False)
            move(flop.clock, 0, fast, False)
        move(flop.clock, 1, ramp, True)
        move(flop.clock, 0, ramp, True)
        move(flop.data, 1 - q, ramp, True)
        move(flop.data, q, ramp, True)
        if not q:
            move(flop.reset, 0, ramp, True)
            move(flop.reset, 1, ramp, True)
    return schedule, windows


def pin_energy(prober, slew, leakage):
    """{pin: {edge: pJ}} of each input at slew, the mean over its windows, from VPWR less leakage."""
    flop, vdd = prober.flop, prober.corner.vdd
    schedule, windows = pin_schedule(flop, slew)
    schedule.measures = [(f"supply.{index}", f"INTEG i(vpower) FROM={start * 1e-9:.12g} TO={end * 1e-9:.12g}")
                         for index, (_, _, start, end, _) in enumerate(windows)]
    values = prober.run(schedule)
    moved = [name for name, passed in prober.verdicts(schedule, values).items() if not passed]
    if moved:
        raise CharacteriseError(f"Q or QN of {flop.cell} moved in the input energy windows {', '.join(moved)} "
                                f"at a {slew:g} ns slew")
    found = {}
    for index, (pin, edge, start, end, state) in enumerate(windows):
        energy = -vdd * values[f"supply.{index}"] - leakage[state_key(flop, state)] * (end - start) * 1e-9
        found.setdefault(pin, {}).setdefault(edge, []).append(energy * 1e12)
    return {pin: {edge: sum(values) / len(values) for edge, values in edges.items()} for pin, edges in found.items()}


# A window stores the opposite value first, then takes the edge under test.
CONSTRAINTS = {
    # name: (constrained pin kind, Liberty timing_type, windows as (window name, data edge))
    "setup": ("data", "setup_rising", (("rise", 1), ("fall", 0))),
    "hold": ("data", "hold_rising", (("rise", 1), ("fall", 0))),
    "recovery": ("reset", "recovery_rising", (("rise", 1),)),
    "removal": ("reset", "removal_rising", (("rise", 1),)),
}
PAIRS = (("setup",), ("hold",), ("recovery", "removal"))


def constraint_window(schedule, kind, edge, value, data_ramp, clock_ramp, settled):
    """One window of a constraint probe; value (ns) is the setup, hold, recovery or removal time."""
    flop = schedule.flop
    reach = abs(value) + max(data_ramp, clock_ramp) + MARGIN_NS
    if kind in ("setup", "hold"):
        # Under test: D moves to its new level before the edge (setup) or away from the stored one after it (hold).
        stored = edge if kind == "setup" else 1 - edge
        schedule.store(1 - stored, ramp_ns(0.01))
        if kind == "hold":
            schedule.edge(flop.data, stored, schedule.now + data_ramp / 2, data_ramp)
            schedule.now += data_ramp + MARGIN_NS
        rise = schedule.now + reach + SETTLE_NS / 2 + clock_ramp / 2
        data = rise - value if kind == "setup" else rise + value
        schedule.edge(flop.data, edge if kind == "setup" else 1 - stored, data, data_ramp)
        wanted = stored
    else:
        # Q is held low by the reset, D is high, and RESET_B is released near the edge.
        schedule.edge(flop.data, 1, schedule.now + ramp_ns(0.01) / 2, ramp_ns(0.01))
        fall = schedule.now + ramp_ns(0.01) + MARGIN_NS + data_ramp / 2
        schedule.edge(flop.reset, 0, fall, data_ramp)
        schedule.now = fall + data_ramp / 2 + SETTLE_NS / 2
        rise = schedule.now + reach + clock_ramp / 2
        release = rise - value if kind == "recovery" else rise + value
        schedule.edge(flop.reset, 1, release, data_ramp)
        wanted = 1 if kind == "recovery" else 0
    schedule.edge(flop.clock, 1, rise, clock_ramp)
    moved = data if kind in ("setup", "hold") else release
    end = rise + reach + clock_ramp / 2 + SETTLE_NS
    schedule.edge(flop.clock, 0, end + clock_ramp / 2, clock_ramp)
    # Removal has no output edge, so only its levels are judged.
    times = None
    if kind != "removal":
        times = {output: rise + PUSH_OUT * settled[(output, edge_of(output, flop, wanted))] for output in (flop.q, flop.qn)}
    schedule.decide(moved, data_ramp)
    schedule.decide(rise, clock_ramp)
    for at in (times or {}).values():
        schedule.critical.append((at - FINE_REACH_NS, at + FINE_REACH_NS))
    schedule.judge(f"{kind}.{'rise' if edge else 'fall'}", wanted, end, times)
    schedule.now = end + clock_ramp + MARGIN_NS


def edge_of(output, flop, wanted):
    """Direction in which output moves when the flop stores wanted."""
    high = wanted if output == flop.q else 1 - wanted
    return "rise" if high else "fall"


def pulse_window(schedule, kind, edge, width, ramp):
    """One window of a pulse-width probe, the pulse of width (ns, 50% to 50%) on its own pin."""
    flop = schedule.flop
    fast = ramp_ns(0.01)
    if kind == "clock_high":
        schedule.store(1 - edge, fast)
        schedule.edge(flop.data, edge, schedule.now + fast / 2, fast)
        schedule.now += fast + SETTLE_NS / 2
        rise = schedule.now + ramp / 2
        schedule.edge(flop.clock, 1, rise, ramp)
        schedule.edge(flop.clock, 0, rise + width, ramp)
        schedule.decide(rise, ramp)
        schedule.decide(rise + width, ramp)
        schedule.now = rise + width + ramp / 2
        wanted = edge
    elif kind == "clock_low":
        # The clock rises on the stored value and stays high, D moves, then a low pulse lets the master take it.
        schedule.store(1 - edge, fast)
        rise = schedule.now + fast / 2
        schedule.edge(flop.clock, 1, rise, fast)
        schedule.now = rise + SETTLE_NS
        schedule.edge(flop.data, edge, schedule.now + fast / 2, fast)
        schedule.now += fast + SETTLE_NS / 2
        fall = schedule.now + ramp / 2
        schedule.edge(flop.clock, 0, fall, ramp)
        schedule.edge(flop.clock, 1, fall + width, ramp)
        schedule.decide(fall, ramp)
        schedule.decide(fall + width, ramp)
        schedule.now = fall + width + ramp / 2 + SETTLE_NS
        schedule.edge(flop.clock, 0, schedule.now + fast / 2, fast)
        schedule.now += fast
        wanted = edge
    else:
        schedule.store(1, fast)
        fall = schedule.now + ramp / 2
        schedule.edge(flop.reset, 0, fall, ramp)
        schedule.edge(flop.reset, 1, fall + width, ramp)
        schedule.decide(fall, ramp)
        schedule.decide(fall + width, ramp)
        schedule.now = fall + width + ramp / 2
        wanted = 0
    end = schedule.now + SETTLE_NS
    schedule.judge(f"{kind}.{'rise' if edge else 'fall'}", wanted, end)
    schedule.now = end + MARGIN_NS


PULSES = {
    # name: (pin kind, Liberty constraint, windows)
    "clock_high": ("clock", "rise_constraint", (1, 0)),
    "clock_low": ("clock", "fall_constraint", (1, 0)),
    "reset_low": ("reset", "fall_constraint", (0,)),
}


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def constraint_tables(prober, settled_by_slew, log):
    """{name: {edge: 3x3 table (ns)}}, rows by constrained pin slew, columns by clock slew."""
    tables = {}
    slews = CONSTRAINT_SLEWS_NS
    for pair in PAIRS:
        found = {(name, edge): {} for name in pair for edge, _ in CONSTRAINTS[name][2]}
        for point in table_order(len(slews), len(slews)):
            i, j = point
            searches = []
            for name in pair:
                for edge, data_edge in CONSTRAINTS[name][2]:
                    known = neighbour(point, found[(name, edge)])
                    label = f"{name} {edge} at {slews[i]} ns and clock {slews[j]} ns"
                    searches.append((name, edge, data_edge,
                                     first_search(label) if known is None else neighbour_search(label, known)))
            by_label = {search.name: (name, edge, data_edge) for name, edge, data_edge, search in searches}

            def probe(values, i=i, j=j, by_label=by_label):
                schedule = Schedule(prober.flop)
                fine = any(flag for _, flag in values.values())
                order = []
                for label, (value, _) in values.items():
                    name, edge, data_edge = by_label[label]
                    constraint_window(schedule, name, data_edge, value, ramp_ns(slews[i]), ramp_ns(slews[j]),
                                      settled_by_slew[j])
                    order.append((label, f"{name}.{'rise' if data_edge else 'fall'}"))
                verdict = prober.verdicts(schedule, prober.run(schedule, fine, probe=True))
                return {label: verdict[window] for label, window in order}

            count = run_together([search for *_, search in searches], probe)
            log.append({"tables": list(pair), "point": [i, j], "transients": count})
            for name, edge, _, search in searches:
                found[(name, edge)][point] = search.value
        for name in pair:
            tables[name] = {edge: [[found[(name, edge)][(i, j)] for j in range(len(slews))] for i in range(len(slews))]
                            for edge, _ in CONSTRAINTS[name][2]}
    return tables


def pulse_tables(prober, log):
    """{name: [width (ns) at each pin slew]}, each the worse of its windows."""
    tables = {}
    for name, (_, _, windows) in PULSES.items():
        found = {edge: [] for edge in windows}
        for index, slew in enumerate(CONSTRAINT_SLEWS_NS):
            ramp = ramp_ns(slew)
            searches = {}
            for edge in windows:
                previous = (found[edge][-1], ramp_ns(CONSTRAINT_SLEWS_NS[index - 1])) if index else None
                searches[f"{name} {edge} at {slew} ns"] = (edge, pulse_search(f"{name} {edge} at {slew} ns", ramp, previous))

            def probe(values, ramp=ramp, searches=searches):
                schedule = Schedule(prober.flop)
                fine = any(flag for _, flag in values.values())
                for label, (value, _) in values.items():
                    pulse_window(schedule, name, searches[label][0], value, ramp)
                verdict = prober.verdicts(schedule, prober.run(schedule, fine, probe=True))
                return {label: verdict[f"{name}.{'rise' if searches[label][0] else 'fall'}"] for label in values}

            count = run_together([search for _, search in searches.values()], probe)
            log.append({"tables": [name], "point": [index], "transients": count})
            for edge, search in searches.values():
                found[edge].append(search.value)
        widths = [found[windows[0]][index] for index in range(len(CONSTRAINT_SLEWS_NS))]
        for edge in windows[1:]:
            widths = [worse(width, found[edge][index]) for index, width in enumerate(widths)]
        tables[name] = widths
    return tables


def characterise(flop, corner_name, netlist, folder, config=CONFIG, integration=PROBE, grid=True):
    """Delay, constraint, pulse-width, leakage and energy tables of a flip-flop at one corner."""
    start = time.monotonic()
    simulated = simulator_seconds()
    the_corner = corner(corner_name, config)
    prober = Prober(flop, the_corner, netlist, folder, integration)
    log = []
    try:
        slews = SLEWS_NS if grid else CONSTRAINT_SLEWS_NS
        loads = LOADS_PF if grid else (CONSTRAINT_LOAD_PF,)

        # leakage at operating points, and the inputs' own energy
        before, counted = prober.cpu_seconds(), prober.count
        leakage = leakage_table(prober)
        pins = [pin_energy(prober, slew, leakage) for slew in slews]
        log.append({"tables": ["leakage", "input energy"], "operating_points": len(leakage),
                    "transients": prober.count - counted - len(leakage),
                    "cpu_seconds": round(prober.cpu_seconds() - before, 2)})

        clock = {}
        reset = {}
        energy = {}
        capacitance = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                supplied = {}
                clock[(i, j)], charge = clock_delays(prober, slew, load, supplied=supplied)
                energy[(i, j)] = clock_energy(flop, the_corner.vdd, supplied, leakage, load)
                reset[(i, j)], reset_charge = reset_delays(prober, slew, load)
                if (i, j) == (len(slews) // 2, min(1, len(loads) - 1)):
                    capacitance[flop.clock] = charge
                    capacitance[flop.reset] = reset_charge
        log.append({"tables": ["delays"], "transients": 2 * len(slews) * len(loads)})

        # settled clock-to-Q at the constraint load, for the push-out rule
        settled = []
        for slew in CONSTRAINT_SLEWS_NS:
            delays, _ = clock_delays(prober, slew, CONSTRAINT_LOAD_PF)
            settled.append({key: value[0] for key, value in delays.items()})
        log.append({"tables": ["settled"], "transients": len(CONSTRAINT_SLEWS_NS)})

        # data pin capacitance from a settled setup transient
        capacitance[flop.data] = data_capacitance(prober)

        before, probed = prober.cpu_seconds(), prober.count
        constraints = constraint_tables(prober, settled, log)
        widths = pulse_tables(prober, log)
        probes = prober.count - probed
        probe_seconds = prober.cpu_seconds() - before
    finally:
        prober.close()

    def tables(found, output, edge, index):
        return [[found[(i, j)][(output, edge)][index] for j in range(len(loads))] for i in range(len(slews))]

    def energies(output, edge):
        return [[energy[(i, j)][(output, edge)] for j in range(len(loads))] for i in range(len(slews))]

    arcs = []
    for output in (flop.q, flop.qn):
        arcs.append({"input": flop.clock, "output": output, "type": "rising_edge", "sense": "non_unate",
                     "cell_rise": tables(clock, output, "rise", 0), "rise_transition": tables(clock, output, "rise", 1),
                     "cell_fall": tables(clock, output, "fall", 0), "fall_transition": tables(clock, output, "fall", 1),
                     "rise_energy": energies(output, "rise"), "fall_energy": energies(output, "fall")})
    arcs.append({"input": flop.reset, "output": flop.q, "type": "clear", "sense": "positive_unate",
                 "cell_fall": tables(reset, flop.q, "fall", 0), "fall_transition": tables(reset, flop.q, "fall", 1)})
    arcs.append({"input": flop.reset, "output": flop.qn, "type": "clear", "sense": "negative_unate",
                 "cell_rise": tables(reset, flop.qn, "rise", 0), "rise_transition": tables(reset, flop.qn, "rise", 1)})
    return {
        "cell": flop.cell, "corner": corner_name, "kind": "flop",
        "process": the_corner.process, "vdd": the_corner.vdd, "temperature": the_corner.temp,
        "netlist": shown(netlist), "ports": list(flop.ports),
        "pins": {"data": flop.data, "clock": flop.clock, "reset": flop.reset, "q": flop.q, "qn": flop.qn},
        "slews_ns": list(slews), "loads_pf": list(loads),
        "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS), "constraint_load_pf": CONSTRAINT_LOAD_PF,
        "capacitance_pf": capacitance,
        "leakage_nw": [{"state": state, "value": leakage[state_key(flop, state)] * 1e9}
                       for state in leakage_states(flop)],
        "pin_energy_pj": {pin: {edge: [found[pin][edge] for found in pins] for edge in ("rise", "fall")}
                          for pin in flop.inputs},
        "arcs": arcs,
        "constraints": constraints,
        "widths": widths,
        "searches": log,
        "probes": probes,
        "probe_cpu_seconds": round(probe_seconds / probes, 3),
        "transients": prober.count,
        "seconds": round(time.monotonic() - start, 2),
        "ngspice_cpu_seconds": round(simulator_seconds() - simulated, 2),
    }


def data_capacitance(prober):
    """Charge over swing (pF) of D's source over its own edges, with the clock low."""
    flop, vdd = prober.flop, prober.corner.vdd
    schedule = Schedule(flop)
    ramp = ramp_ns(CONSTRAINT_SLEWS_NS[1])
    rise = schedule.now + ramp / 2 + MARGIN_NS
    schedule.edge(flop.data, 1, rise, ramp)
    fall = rise + ramp + SETTLE_NS
    schedule.edge(flop.data, 0, fall, ramp)
    schedule.now = fall + ramp / 2 + SETTLE_NS
    schedule.measures = [
        ("q1", f"INTEG i(vin_{flop.data.lower()}) FROM={(rise - ramp) * 1e-9:.12g} TO={(rise + ramp) * 1e-9:.12g}"),
        ("q2", f"INTEG i(vin_{flop.data.lower()}) FROM={(fall - ramp) * 1e-9:.12g} TO={(fall + ramp) * 1e-9:.12g}")]
    values = prober.run(schedule)
    return {"rise": -values["q1"] * 1e12 / vdd, "fall": values["q2"] * 1e12 / vdd}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.sequential")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", help="SPICE netlist in place of build/extracted/CELL.spice")
    parser.add_argument("--ports", help="the subcircuit's port order, in place of the schematic's")
    parser.add_argument("--out", help="results file in place of build/char/CELL/CORNER.json")
    parser.add_argument("--slave", default=Flop.slave, help="slave node held to store a value (default: %(default)s)")
    parser.add_argument("--master", default=Flop.master,
                        help="master node kept at Q's level with CLK high (default: %(default)s)")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist) if args.netlist else ROOT / "build" / "extracted" / f"{args.cell}.spice"
    folder = ROOT / "build" / "char" / args.cell / args.corner
    try:
        ports = args.ports.split() if args.ports else cdl.read(args.cell).ports
    except cdl.SchematicError as error:
        print(f"sequential: {error}", file=sys.stderr)
        return 1
    flop = Flop(args.cell, tuple(ports), slave=args.slave, master=args.master)
    try:
        result = characterise(flop, args.corner, netlist, folder)
    except CharacteriseError as error:
        print(f"sequential: {error}", file=sys.stderr)
        return 1
    path = Path(args.out) if args.out else ROOT / "build" / "char" / args.cell / f"{args.corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.cell} {args.corner}: {result['seconds']:.1f} s, ngspice {result['ngspice_cpu_seconds']:.1f} s of CPU, "
          f"{result['transients']} transients, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
