# ------------------------------------------------------------------------------
# layout.py    Cell drawing from schematic, placement and template
# ------------------------------------------------------------------------------

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from . import cdl, cells, template

# Kit rules the drawing keeps, in nm
LI_WIDTH, LI_SPACE = 170, 170
M1_WIDTH, M1_SPACE = 140, 140
CUT = 170
MCON_SPACE = 190
M2_WIDTH, M2_SPACE = 140, 140
VIA1 = 260                   # Magic draws via1 as the cut and its 0.055 um enclosure
VIA1_SPACE = 60
VIA1_END = 30
M1_ENCLOSE, M1_ENCLOSE_END = 30, 60   # every mcon lands on met1 0.29 um wide and 0.23 um high
POLY_ENDCAP = 130
POLY_PAD_HALF = 135
POLY_DIFF_SPACE = 75
DIFF_ENCLOSE = 40
LICON_LI_END = 80
IMPLANT_ENCLOSE = 125
TAP_ENCLOSE = 125            # 0.17 by 0.42 um meets the tap's least area


class LayoutError(Exception):
    pass


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


@dataclass
class Port:
    name: str
    index: int
    direction: str
    use: str
    layer: str
    box: db.Box


@dataclass
class Drawing:
    """Shapes by Magic layer name, with the net of every wiring shape."""

    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    wiring: dict = field(default_factory=lambda: defaultdict(list))   # layer: [(box, net)]
    ports: list = field(default_factory=list)
    implants: dict = field(default_factory=dict)
    kind: str = "logic"

    def add(self, layer, shape, net=None):
        self.shapes[layer].append(shape)
        if net is not None:
            self.wiring[layer].append((shape, net))

    def region(self, layer):
        return db.Region(self.shapes.get(layer, [])).merged()

    def net_region(self, layer, net):
        return db.Region([shape for shape, owner in self.wiring.get(layer, []) if owner == net]).merged()


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass
class Column:
    x: int
    gate: str
    ndevice: object
    pdevice: object


@dataclass
class Node:
    x: int
    net: str
    side: str          # n or p
    left: object       # device or None
    right: object


def _chains(tokens, row):
    chains, chain = [], []
    for token in tokens + ["|"]:
        if token == "|":
            if len(chain) % 2 == 0 or not chain:
                raise LayoutError(f"the {row} row has a chain that does not start and end on a node: {chain}")
            chains.append(chain)
            chain = []
        else:
            chain.append(token)
    return chains


def place(cell, schematic, t):
    """Columns and nodes of a cell's two rows, in nm."""
    nrow, prow = list(cell.nrow), list(cell.prow)
    lead = trail = 0
    # "_" at either end of both rows is an empty site, a free column for wiring across the channel.
    while nrow and prow and nrow[0] == prow[0] == "_":
        nrow, prow, lead = nrow[1:], prow[1:], lead + 1
    while nrow and prow and nrow[-1] == prow[-1] == "_":
        nrow, prow, trail = nrow[:-1], prow[:-1], trail + 1
    nchains, pchains = _chains(nrow, "n"), _chains(prow, "p")
    if [len(c) for c in nchains] != [len(c) for c in pchains]:
        raise LayoutError(f"{cell.name}: the n and p rows differ in their chains")
    for chain in nchains + pchains:
        for name in chain[1::2]:
            if name != "-" and name not in schematic.devices:
                raise LayoutError(f"{cell.name}: the placement names {name}, which the schematic lacks")
    pitch, half, inset = t.gate_pitch, t.gate_pitch // 2, t.end_inset
    columns, nodes, slot = [], [], lead
    used = set()
    for nchain, pchain in zip(nchains, pchains):
        gates = len(nchain) // 2
        for index in range(len(nchain)):
            if index % 2:
                x = (slot + (index + 1) // 2) * pitch
                devices = []
                for side, name in (("n", nchain[index]), ("p", pchain[index])):
                    if name == "-":
                        devices.append(None)
                        continue
                    if name not in schematic.devices:
                        raise LayoutError(f"{cell.name}: the placement names {name}, which the schematic lacks")
                    if name in used:
                        raise LayoutError(f"{cell.name}: {name} is placed twice")
                    device = schematic.devices[name]
                    if device.polarity != side:
                        raise LayoutError(f"{cell.name}: {name} is placed in the {side} row")
                    used.add(name)
                    devices.append(device)
                gate_nets = {device.gate for device in devices if device}
                if len(gate_nets) != 1:
                    raise LayoutError(f"{cell.name}: the column at x = {x / 1000:g} um has gates {sorted(gate_nets)}")
                columns.append(Column(x, gate_nets.pop(), *devices))
            else:
                x = (slot + index // 2) * pitch + half
                if index == 0:
                    x += inset
                elif index == len(nchain) - 1:
                    x -= inset
                for side, chain in (("n", nchain), ("p", pchain)):
                    left = right = None
                    if index > 0 and chain[index - 1] != "-":
                        left = schematic.devices[chain[index - 1]]
                    if index < len(chain) - 1 and chain[index + 1] != "-":
                        right = schematic.devices[chain[index + 1]]
                    nodes.append(Node(x, chain[index], side, left, right))
        slot += gates + 1
    missing = set(schematic.devices) - used
    if missing:
        raise LayoutError(f"{cell.name}: the placement leaves out {sorted(missing)}")
    for node in nodes:
        for device in (node.left, node.right):
            if device and node.net not in (device.drain, device.source):
                raise LayoutError(f"{cell.name}: {device.name} does not reach {node.net} in the schematic")
    for device in schematic.devices.values():
        touching = [node.net for node in nodes if device in (node.left, node.right)]
        if sorted(touching) != sorted([device.drain, device.source]):
            raise LayoutError(f"{cell.name}: {device.name} sits between {touching}, the schematic says "
                              f"{device.drain} and {device.source}")
    return columns, nodes, (slot + trail) * pitch


def crossings(columns, nodes, schematic):
    """The greatest count of nets that cross one cut between columns, and the cut's x and nets."""
    terminals = defaultdict(list)
    for column in columns:
        terminals[column.gate].append(column.x)
    tied = _tied_rails(columns)
    for node in nodes:
        if _bare(node):
            continue
        if (node.net not in ("VGND", "VPWR") or node.net in tied) and _contacted(node, nodes, schematic):
            terminals[node.net].append(node.x)
    cuts = sorted({x for xs in terminals.values() for x in xs})
    worst = (0, None, [])
    for left, right in zip(cuts, cuts[1:]):
        middle = (left + right) // 2
        nets = sorted(net for net, xs in terminals.items() if min(xs) < middle < max(xs))
        if len(nets) > worst[0]:
            worst = (len(nets), middle, nets)
    return worst


def check_crossings(name, columns, nodes, schematic, free):
    count, where, nets = crossings(columns, nodes, schematic)
    if count > free:
        raise LayoutError(f"{name}: {count} nets ({', '.join(nets)}) cross the cut at x = {where / 1000:g} um, "
                          f"over the {free} free met1 tracks; the placement needs another column order")


def free_tracks(t):
    """Met1 tracks between the rails that no gate pad row takes."""
    return t.height // t.pitch - 2 - len(t.gate_rows)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def _band(t, side, width):
    """Diffusion span of a device of this width, aligned to the channel."""
    if side == "n":
        low, high = t.ndiff[1] - width, t.ndiff[1]
        if low < t.ndiff[0]:
            raise LayoutError(f"an nfet of W = {width / 1000:g} um leaves the n-diffusion band")
    else:
        low, high = t.pdiff[0], t.pdiff[0] + width
        if high > t.pdiff[1]:
            raise LayoutError(f"a pfet of W = {width / 1000:g} um leaves the p-diffusion band")
    return low, high


def _bare(node):
    """Whether a node has no device on either side, as beside an empty column of the other row."""
    return node.left is None and node.right is None


def _tied_rails(columns):
    """Rails that drive a gate, as in a tie cell."""
    return {column.gate for column in columns} & {"VGND", "VPWR"}


def _contacted(node, nodes, schematic):
    """Whether a node needs licons: it is a port, a rail, a gate or appears twice."""
    if _bare(node):
        return False
    if node.net in schematic.ports:
        return True
    if any(device.gate == node.net for device in schematic.devices.values()):
        return True
    return sum(1 for other in nodes if other.net == node.net and not _bare(other)) > 1


def _contact_span(t, node, low, high, rail):
    """Lowest and highest licon edge that the node's diffusion and li1 strip allow."""
    pad_low, pad_high = t.pad_li1
    bottom, top = low + t.edge_margin, high - t.edge_margin
    if node.side == "n":
        top = min(top, pad_low - t.strip_stop - LICON_LI_END)
        if not rail:
            bottom = max(bottom, t.strap_width // 2 + LI_SPACE + LICON_LI_END)
    else:
        bottom = max(bottom, pad_high + t.strip_stop + LICON_LI_END)
        if not rail:
            top = min(top, t.height - t.strap_width // 2 - LI_SPACE - LICON_LI_END)
    if top - bottom < CUT:
        raise LayoutError(f"no room for a licon on {node.net} at x = {node.x / 1000:g} um")
    count = (top - bottom - CUT) // t.contact_pitch + 1
    used = (count - 1) * t.contact_pitch + CUT
    start = bottom + (top - bottom - used) // 2 // 5 * 5
    return [start + n * t.contact_pitch for n in range(count)]


def draw_devices(drawing, columns, nodes, schematic, cell, t):
    half_gate = t.gate_length // 2
    for column in columns:
        spans = []
        for side, device in (("n", column.ndevice), ("p", column.pdevice)):
            if device is None:
                continue
            if abs(device.l * 1000 - t.gate_length) > 0.5:
                raise LayoutError(f"{cell.name}: {device.name} has L = {device.l}, the row draws {t.gate_length / 1000:g}")
            low, high = _band(t, side, template.nm(device.w))
            spans.append((low, high))
            kind = ("nmoslvt" if device.model.endswith("_lvt") else "nmos") if side == "n" else "pmos"
            drawing.add(kind, box(column.x - half_gate, low, column.x + half_gate, high))
        bottom = min(low for low, _ in spans) - POLY_ENDCAP
        top = max(high for _, high in spans) + POLY_ENDCAP
        if column.ndevice is None:
            bottom = t.pad_li1[0]
        if column.pdevice is None:
            top = t.pad_li1[1]
        drawing.add("poly", box(column.x - half_gate, bottom, column.x + half_gate, top))
        drawing.add("poly", box(column.x - POLY_PAD_HALF, t.pad_li1[0], column.x + POLY_PAD_HALF, t.pad_li1[1]))
        drawing.add("polycont", square(column.x, t.poly_contact_y, CUT // 2))
        drawing.add("locali", box(column.x - LI_WIDTH // 2, t.pad_li1[0], column.x + LI_WIDTH // 2, t.pad_li1[1]), column.gate)

    strips = []
    for node in nodes:
        devices = [device for device in (node.left, node.right) if device]
        if not devices:
            continue
        spans = [_band(t, node.side, template.nm(device.w)) for device in devices]
        low, high = max(s[0] for s in spans), min(s[1] for s in spans)
        left = _gate_x(columns, node, -1) + half_gate if node.left else node.x - CUT // 2 - DIFF_ENCLOSE
        right = _gate_x(columns, node, +1) - half_gate if node.right else node.x + CUT // 2 + DIFF_ENCLOSE
        diffusion = "ndiff" if node.side == "n" else "pdiff"
        drawing.add(diffusion, box(left, low, right, high))
        # A wider neighbour keeps its height to one poly spacing from the narrower gate.
        for device, (dlow, dhigh) in zip(devices, spans):
            if (dlow, dhigh) != (low, high):
                if device is node.left:
                    drawing.add(diffusion, box(left, dlow, right - POLY_DIFF_SPACE, dhigh))
                else:
                    drawing.add(diffusion, box(left + POLY_DIFF_SPACE, dlow, right, dhigh))
        if not _contacted(node, nodes, schematic):
            continue
        rail = node.net == ("VGND" if node.side == "n" else "VPWR")
        if node.net in ("VGND", "VPWR") and not rail:
            raise LayoutError(f"{cell.name}: {node.net} in the {node.side} row has no rail to reach")
        bottoms = _contact_span(t, node, low, high, rail)
        contact = "ndiffc" if node.side == "n" else "pdiffc"
        for y in bottoms:
            drawing.add(contact, box(node.x - CUT // 2, y, node.x + CUT // 2, y + CUT))
        # An end contact sits off the half-site grid, so its strip widens to cover the grid column too.
        grid_x = round(node.x / t.access_x_step) * t.access_x_step
        strip = box(min(node.x, grid_x) - LI_WIDTH // 2, bottoms[0] - LICON_LI_END,
                    max(node.x, grid_x) + LI_WIDTH // 2, bottoms[-1] + CUT + LICON_LI_END)
        if rail:
            edge = 0 if node.side == "n" else t.height
            strip = strip + box(strip.left, edge, strip.right, edge)
        drawing.add("locali", strip, node.net)
        strips.append((node, strip))
    return strips


def _gate_x(columns, node, direction):
    xs = [column.x for column in columns if (column.x - node.x) * direction > 0]
    return min(xs, key=lambda x: abs(x - node.x))


# ------------------------------------------------------------------------------
# Rails, wells and implants
# ------------------------------------------------------------------------------

def draw_frame(drawing, t):
    width, height = drawing.width, drawing.height
    for net, y in (("VGND", 0), ("VPWR", height)):
        drawing.add("metal1", box(0, y - t.rail_width // 2, width, y + t.rail_width // 2), net)
        drawing.add("locali", box(0, y - t.strap_width // 2, width, y + t.strap_width // 2), net)
        for x in range(t.mcon_pitch // 2, width, t.mcon_pitch):
            drawing.add("viali", square(x, y, CUT // 2), net)
    # The well overhangs the sides as far as the top edge, so a lone cell still encloses its pdiff.
    overhang = t.nwell[1] - height
    drawing.add("nwell", box(-overhang, t.nwell[0], width + overhang, t.nwell[1]))
    drawing.implants = implant_bands(t, width)


def draw_tap(drawing, t):
    """A p-tap to VGND and an n-tap to VPWR, each in its implant island of the template."""
    x, height = drawing.width // 2, drawing.height
    pisland, nisland = t.tap_pisland, t.tap_nisland
    ptap = box(x - CUT // 2, pisland[0] + IMPLANT_ENCLOSE, x + CUT // 2, pisland[1] - IMPLANT_ENCLOSE)
    ntap = box(x - CUT // 2, nisland[0] + IMPLANT_ENCLOSE, x + CUT // 2, nisland[1] - IMPLANT_ENCLOSE)
    for tap in (ptap, ntap):
        if tap.height() < CUT + 2 * TAP_ENCLOSE:
            raise LayoutError(f"{drawing.name}: a tap island of the template is too short for a tap")
    for diff, contact, tap, net in (("psubdiff", "psubdiffcont", ptap, "VGND"), ("nsubdiff", "nsubdiffcont", ntap, "VPWR")):
        cut = square(x, tap.center().y, CUT // 2)
        drawing.add(diff, tap)
        drawing.add(contact, cut)
        edge = 0 if net == "VGND" else height
        drawing.add("locali", box(x - LI_WIDTH // 2, min(edge, cut.bottom - LICON_LI_END), x + LI_WIDTH // 2,
                                  max(edge, cut.top + LICON_LI_END)), net)
    drawing.implants = implant_bands(t, drawing.width, tap=True)


def implant_bands(t, width, tap=False):
    """NSDM and PSDM boxes of a cell: the two bands, with TAP's islands cut in."""
    if not tap:
        return {"NSDM": [box(0, 0, width, t.implant)], "PSDM": [box(0, t.implant, width, t.height)]}
    (p_low, p_high), (n_low, n_high) = t.tap_pisland, t.tap_nisland
    return {"NSDM": [box(0, 0, width, p_low), box(0, p_high, width, t.implant), box(0, n_low, width, n_high)],
            "PSDM": [box(0, p_low, width, p_high), box(0, t.implant, width, n_low), box(0, n_high, width, t.height)]}


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def pad_via(x, y):
    # A square landing meets met1's least area even where nothing else of the net is on met1.
    return [("viali", square(x, y, CUT // 2)), ("metal1", square(x, y, CUT // 2 + M1_ENCLOSE_END))]


def _on_grid(shape, grid=template.GRID_NM):
    return box(shape.left // grid * grid, shape.bottom // grid * grid,
               -(-shape.right // grid) * grid, -(-shape.top // grid) * grid)


def _widened(bridge, width):
    """Ways to bring a bridge up to the least width: grown evenly, or towards either side."""
    def grown(low, high):
        need = -(-max(0, width - (high - low)) // 5) * 5
        return [(low - need // 2 // 5 * 5, high + need - need // 2 // 5 * 5), (low - need, high), (low, high + need)]
    return [box(x1, y1, x2, y2) for x1, x2 in grown(bridge.left, bridge.right) for y1, y2 in grown(bridge.bottom, bridge.top)]


def _gap(a, b):
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return math.hypot(dx, dy), a.overlaps(b) or a.touches(b)


SPACING = {"locali": LI_SPACE, "metal1": M1_SPACE, "viali": MCON_SPACE, "metal2": M2_SPACE, "via1": VIA1_SPACE}
WIDTHS = {"locali": LI_WIDTH, "metal1": M1_WIDTH, "metal2": M2_WIDTH}
# Met2 is priced high, so a cell keeps as much of it free for the block router as it can.
STEP_COST = {"locali": 3, "metal1": 1, "metal2": 30}
STACK = ["locali", "metal1", "metal2"]
# A cut near or over another of its own net is as wrong as near a stranger:
# Magic would merge the two into one cut that the abstract does not show.
CUTS = ("viali", "via1")
CROWD = 4                    # extra price of a met1 step on the tracks beside the pad row
BIN = 1000                   # nm of x in each bin of the shape index
ITERATIONS = 120            # rounds of negotiated routing before giving up
GROWTH = 1.15               # rise of the price of crowding per round


class Router:
    """A maze router on li1 and met1 over a half-site grid, with spacing checked on every step."""

    def __init__(self, drawing, t, keep=()):
        self.drawing, self.t = drawing, t
        step = t.access_x_step
        self.xs = list(range(step, drawing.width, step))
        self.ys = sorted({t.track_y(j) for j in range(1, t.height // t.pitch)} | {t.track_y(j) + t.pitch // 2 for j in range(1, t.height // t.pitch - 1)} | {340, 2990})
        self.fixed = {layer: list(drawing.wiring.get(layer, [])) for layer in SPACING}
        for layer, shape, net in keep:
            self.fixed[layer].append((shape, net))
        self.index = None
        # Metal runs along whole tracks only; the half-track levels serve vias and li1.
        self.tracks = {t.track_y(j) for j in range(1, t.height // t.pitch)}
        # The tracks beside the pad row are the only ones a pad reaches without crossing; strips keep off them.
        self.crowd = {(t.track_y(2), "metal1"): CROWD, (t.track_y(4), "metal1"): CROWD}
        self.fixed["metal2"] += [(box(0, -M2_SPACE, drawing.width, 0), "edge"), (box(0, drawing.height, drawing.width, drawing.height + M2_SPACE), "edge")]

    def clear(self, layer, shape, net, placed):
        hard, others = self.conflicts(layer, shape, net, placed)
        return not hard and not others

    def conflicts(self, layer, shape, net, placed):
        """(whether a fixed shape forbids the shape, the routed nets it crowds, its own net included)."""
        space, others = SPACING[layer], set()
        index = self.index if self.index is not None and self.index[0] is placed else self._build(placed)
        bins = index[1]
        seen = set()
        for column in range((shape.left - space) // BIN, (shape.right + space) // BIN + 1):
            for item in bins.get((layer, column), ()):
                if id(item) in seen:
                    continue
                seen.add(id(item))
                other, owner, soft = item
                if owner == net and not soft:
                    distance, touching = _gap(shape, other)
                    if layer in CUTS and distance < space and shape != other:
                        return True, others
                    if distance < space and not touching:
                        others.add(net)
                    continue
                if _gap(shape, other)[0] < space:
                    if not soft:
                        return True, others
                    others.add(owner)
        for other, owner in placed.get(layer, []):
            if owner == net:
                distance, touching = _gap(shape, other)
                if layer in CUTS and distance < space and shape != other:
                    return True, others
                if distance < space and not touching:
                    others.add(net)
        return False, others

    def _build(self, placed, net=None):
        """Bins of every fixed shape and every routed shape of other nets, by 1 um columns of x."""
        bins = defaultdict(list)
        for layer in SPACING:
            for group, soft in ((self.fixed[layer], False), (placed.get(layer, []), True)):
                for shape, owner in group:
                    if soft and owner == net:
                        continue
                    item = (shape, owner, soft)
                    for column in range(shape.left // BIN, shape.right // BIN + 1):
                        bins[(layer, column)].append(item)
        return placed, bins, net

    def wire(self, layer, a, b):
        (x1, y1), (x2, y2) = a, b
        half = WIDTHS[layer] // 2
        return box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via_shapes(self, x, y, lower):
        if lower == "locali":
            return [("locali", square(x, y, LI_WIDTH // 2))] + pad_via(x, y)
        half = VIA1 // 2
        return [("via1", square(x, y, half)), ("metal1", box(x - half - VIA1_END, y - half, x + half + VIA1_END, y + half)),
                ("metal2", box(x - half, y - half - VIA1_END, x + half, y + half + VIA1_END))]

    def route(self, nets, terminals, pads=()):
        """Negotiated routing: nets may crowd each other at a rising price until none does."""
        order = sorted(nets, key=lambda net: (net not in pads, self._span(terminals[net])))
        placed, paths, history = defaultdict(list), {}, defaultdict(float)
        self.present, crowded = 0.5, set(order)
        for iteration in range(ITERATIONS):
            for net in order:
                if net not in crowded:
                    continue
                for layer in placed:
                    placed[layer] = [(shape, owner) for shape, owner in placed[layer] if owner != net]
                self.history = history
                path = self._route_net(net, terminals[net], placed)
                if path is None:
                    raise LayoutError(f"{self.drawing.name}: {net} has no path even through other nets")
                paths[net] = path
            crowded = set()
            for layer, pieces in placed.items():
                for n, (shape, owner) in enumerate(pieces):
                    for other, second in pieces[n + 1:]:
                        if owner != second and _gap(shape, other)[0] < SPACING[layer]:
                            crowded |= {owner, second}
            if not crowded:
                self._heal(placed)
                return placed
            for net in crowded:
                for node in paths[net]:
                    history[node] += 1
            self.present *= GROWTH
        where = [f"{layer} {shape} {owner}/{second}" for layer, pieces in placed.items() for n, (shape, owner) in enumerate(pieces)
                 for other, second in pieces[n + 1:] if owner != second and _gap(shape, other)[0] < SPACING[layer]]
        raise LayoutError(f"{self.drawing.name}: routing still crowds {sorted(crowded)} after {ITERATIONS} rounds, at {where[:4]}")

    def _heal(self, placed):
        """Fill each notch, gap or sliver narrower than the rules inside one net's metal."""
        for layer in ("locali", "metal1", "metal2"):
            for _ in range(6):
                nets = {net for _, net in placed.get(layer, [])}
                faults = []
                for net in sorted(nets):
                    region = db.Region([shape for shape, owner in self.fixed[layer] + placed[layer] if owner == net]).merged()
                    pairs = list(region.space_check(SPACING[layer]).each()) + list(region.notch_check(SPACING[layer]).each())
                    pairs += list(region.width_check(WIDTHS[layer]).each())
                    faults += [(_on_grid(pair.bbox()), net) for pair in pairs]
                if not faults:
                    break
                for fault, net in faults:
                    self.index = self._build(placed)
                    for bridge in _widened(fault, WIDTHS[layer]):
                        hard, others = self.conflicts(layer, bridge, net, placed)
                        if not hard and not others - {net}:
                            placed[layer].append((bridge, net))
                            break
                    else:
                        raise LayoutError(f"{self.drawing.name}: a notch in {net} on {layer} at {fault} cannot be filled")

    def _span(self, shapes):
        return max(s.right for s in shapes) - min(s.left for s in shapes) + (max(s.top for s in shapes) - min(s.bottom for s in shapes)) // 4

    def _access(self, shape, net, placed):
        found = []
        for x in self.xs:
            for y in self.ys:
                node = square(x, y, LI_WIDTH // 2)
                if node.overlaps(shape) and not self.conflicts("locali", node, net, placed)[0]:
                    found.append((x, y, "locali"))
        return found

    def _route_net(self, net, shapes, placed):
        self.index = self._build(placed, net)
        tree = set(self._access(shapes[0], net, placed))
        if not tree:
            return None
        nodes = list(tree)
        for shape in shapes[1:]:
            targets = set(self._access(shape, net, placed))
            if not targets:
                return None
            if tree & targets:
                tree |= targets
                continue
            path = self._search(tree, targets, net, placed)
            if path is None:
                return None
            for a, b in zip(path, path[1:]):
                for layer, piece in self._pieces(a, b):
                    placed[layer].append((piece, net))
            tree |= set(path) | targets
            nodes += path
        return nodes

    def _pieces(self, a, b):
        if a[2] != b[2]:
            lower = min(a[2], b[2], key=STACK.index)
            return self.via_shapes(a[0], a[1], lower)
        return [(a[2], self.wire(a[2], a[:2], b[:2]))]

    def _neighbours(self, node):
        x, y, layer = node
        i, j = self.xs.index(x), self.ys.index(y)
        cost = STEP_COST[layer]
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if 0 <= i + di < len(self.xs) and 0 <= j + dj < len(self.ys):
                turn = 2 if dj and layer == "metal1" else 1
                after = (self.xs[i + di], self.ys[j + dj], layer)
                if di and layer != "locali" and y not in self.tracks:
                    continue
                yield after, cost * turn + self.crowd.get((after[1], layer), 0)
        level = STACK.index(layer)
        for other in (level - 1, level + 1):
            if 0 <= other < len(STACK):
                yield (x, y, STACK[other]), 4 if min(level, other) == 0 else 8

    def _cut(self, a, b):
        lower = min(a[2], b[2], key=STACK.index)
        return ("viali" if lower == "locali" else "via1"), next(shape for layer, shape in self.via_shapes(a[0], a[1], lower)
                                                                 if layer in CUTS)

    def _near_own_cut(self, came, node, after, reach=8):
        """Whether a via from node to after lands too near a via earlier on the same path."""
        layer, cut = self._cut(node, after)
        step, back = node, came.get(node)
        for _ in range(reach):
            if back is None:
                return False
            if back[2] != step[2]:
                other_layer, other = self._cut(back, step)
                if other_layer == layer and other != cut and _gap(cut, other)[0] < SPACING[layer]:
                    return True
            step, back = back, came.get(back)
        return False

    def _search(self, sources, targets, net, placed):
        goals = [(gx, gy) for gx, gy, _ in targets]

        def estimate(node):
            return min(abs(node[0] - gx) + abs(node[1] - gy) for gx, gy in goals) // self.t.access_x_step

        queue = [(estimate(s), 0, s) for s in sorted(sources)]
        heapq.heapify(queue)
        came, best = {s: None for s in sources}, {s: 0 for s in sources}
        while queue:
            _, cost, node = heapq.heappop(queue)
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            if cost > best.get(node, math.inf):
                continue
            for after, step in self._neighbours(node):
                total = cost + step + self.history.get(after, 0)
                if total >= best.get(after, math.inf):
                    continue
                crowd, forbidden = 0, False
                for layer, shape in self._pieces(node, after):
                    hard, others = self.conflicts(layer, shape, net, placed)
                    if hard:
                        forbidden = True
                        break
                    crowd += len(others)
                if forbidden or (node[2] != after[2] and self._near_own_cut(came, node, after)):
                    continue
                total += self.present * 10 * crowd
                if total >= best.get(after, math.inf):
                    continue
                best[after], came[after] = total, node
                heapq.heappush(queue, (total + estimate(after), total, after))
        return None

# ------------------------------------------------------------------------------
# Whole cells
# ------------------------------------------------------------------------------

def draw(name, t=None):
    t = t or template.load()
    cell = cells.load(name)
    schematic = cdl.read(name)
    if cell.kind in ("tap", "fill"):
        if schematic.devices:
            raise LayoutError(f"{name}: a {cell.kind} cell has no devices, its schematic has {len(schematic.devices)}")
        drawing = Drawing(name, cell.sites * t.site_width, t.height, kind=cell.kind)
        draw_frame(drawing, t)
        if cell.kind == "tap":
            draw_tap(drawing, t)
        _power_ports(drawing, schematic, t)
        return drawing
    columns, nodes, width = place(cell, schematic, t)
    check_crossings(name, columns, nodes, schematic, free_tracks(t))
    drawing = Drawing(name, width, t.height)
    draw_frame(drawing, t)
    strips = draw_devices(drawing, columns, nodes, schematic, cell, t)
    # A gate on a rail is wired to a strip of that rail, which reaches the rail itself.
    tied = _tied_rails(columns)
    terminals = defaultdict(list)
    for node, strip in strips:
        if node.net not in ("VGND", "VPWR") or node.net in tied:
            terminals[node.net].append(strip)
    for rail in tied:
        if not terminals[rail]:
            raise LayoutError(f"{name}: a gate on {rail} needs a diffusion node of {rail} to be wired to")
    for column in columns:
        pad = box(column.x - LI_WIDTH // 2, t.pad_li1[0], column.x + LI_WIDTH // 2, t.pad_li1[1])
        terminals[column.gate].append(pad)
    # Every pad that wires to anything gets its mcon first, so no other net can crowd it out.
    for column in columns:
        if len(terminals[column.gate]) > 1:
            for layer, shape in pad_via(column.x, t.track_y(3)):
                drawing.add(layer, shape, column.gate)
    spots = _pin_spots(drawing, schematic, t)
    keep = [(layer, shape, net) for net, spot in spots.items() for layer, shape in landing(*spot)]
    routed = Router(drawing, t, keep).route([net for net, shapes in terminals.items() if len(shapes) > 1], terminals,
                                            {column.gate for column in columns})
    for layer, pieces in routed.items():
        for piece, net in pieces:
            drawing.add(layer, piece, net)
    for index, port in enumerate(schematic.ports, 1):
        if port in spots:
            drawing.ports.append(Port(port, index, schematic.directions.get(port, "inout"), "signal", "locali",
                                      square(*spots[port], LI_WIDTH // 2)))
    _power_ports(drawing, schematic, t)
    return drawing


def landing(x, y):
    """The least mcon landing a router makes on a pin: the cut and its met1 either way round."""
    wide, narrow = CUT // 2 + M1_ENCLOSE_END, CUT // 2 + M1_ENCLOSE
    return [("viali", square(x, y, CUT // 2)), ("metal1", box(x - wide, y - narrow, x + wide, y + narrow)),
            ("metal1", box(x - narrow, y - wide, x + narrow, y + wide))]


def _pin_spots(drawing, schematic, t):
    """For each signal port, the first access point whose li1 is the port's and whose landing is clear."""
    spots = {}
    for port in schematic.ports:
        if port in ("VPWR", "VGND"):
            continue
        li = drawing.net_region("locali", port)
        for point in t.access_points(drawing.width):
            if (li & db.Region(square(*point, LI_WIDTH // 2))).area() != LI_WIDTH ** 2:
                continue
            if all(_clear_of_others(drawing, layer, shape, port) for layer, shape in landing(*point)):
                spots[port] = point
                break
        else:
            raise LayoutError(f"{drawing.name}: no access point of {port} has room for an mcon landing")
    return spots


def _clear_of_others(drawing, layer, shape, net):
    return all(_gap(shape, other)[0] >= SPACING[layer] for other, owner in drawing.wiring.get(layer, []) if owner != net)


def _power_ports(drawing, schematic, t):
    for index, port in enumerate(schematic.ports, 1):
        if port in ("VPWR", "VGND"):
            y = 0 if port == "VGND" else drawing.height
            drawing.ports.append(Port(port, index, "inout", "power" if port == "VPWR" else "ground", "metal1",
                                      box(0, y - t.rail_width // 2, drawing.width, y + t.rail_width // 2)))
