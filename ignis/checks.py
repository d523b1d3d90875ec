# ------------------------------------------------------------------------------
# checks.py    Template and device checks of committed cells
# ------------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import ROOT, cdl, cells, lvt, template
from .magic import UNIT


LANDING_SPACE = 140    # met1 spacing around a router's mcon landing
MCON_SPACE = 190
CUT_SPACE = {"viali": 190, "via1": 60}    # via1 as Magic draws it, with its 0.055 um enclosure

# Pin escapes, in nm
METAL_SPACE = 140      # met1 and met2
WIRE_HALF = 70         # half a least-width met1 wire
MCON_LANDING = (290, 230)
VIA1_LANDING = (320, 260)   # met1 and met2 over a via1, as Magic draws it, either way round
VIA2_LANDING = (370, 280)   # met2 under a via2: 0.2 um cut, 0.04 and 0.085 um enclosure


class CheckError(Exception):
    pass


def read_mag(path):
    """{layer: [(x1, y1, x2, y2) in nm]}, labels [(layer, box, text)] and properties of a .mag file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layers, labels, properties, layer = {}, [], {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] in ("magic", "tech", "magscale", "timestamp", "port"):
            continue
        if words[0] == "<<":
            layer = words[1]
            continue
        try:
            if words[0] == "rect":
                if len(words) != 5:
                    raise ValueError
                layers.setdefault(layer, []).append(tuple(int(v) * UNIT for v in words[1:5]))
            elif words[0] in ("flabel", "rlabel"):
                box = tuple(int(v) * UNIT for v in words[3:7])
                labels.append((words[1], box, words[-1], words[0] == "flabel"))
            elif words[0] == "string":
                properties[words[1]] = words[2:]
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise CheckError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if layer != "end":
        raise CheckError(f"{path}: ends before '<< end >>'")
    return layers, labels, properties


def check_cell(name, t, mag=None):
    """Faults of one committed cell against the template, as a list of sentences."""
    layers, labels, properties = read_mag(mag or ROOT / "mag" / f"{name}.mag")
    faults = []
    try:
        _, _, width, height = (int(v) * UNIT for v in properties["FIXED_BBOX"])
    except (KeyError, ValueError):
        raise CheckError(f"{name}: the layout has no FIXED_BBOX") from None
    if width % t.site_width:
        faults.append(f"width {width / 1000:g} um is not a whole number of {t.site_width / 1000:g} um sites")
    if height != t.height:
        faults.append(f"height {height / 1000:g} um is not the row's {t.height / 1000:g} um")

    # rails
    metal = db.Region([db.Box(*r) for key in ("metal1", "viali", "via1") for r in layers.get(key, [])])
    for net, y in (("VGND", 0), ("VPWR", t.height)):
        rail = db.Region(db.Box(0, y - t.rail_width // 2, width, y + t.rail_width // 2))
        if not (rail - metal).is_empty():
            faults.append(f"the {net} rail is not met1 {t.rail_width / 1000:g} um wide about y = {y / 1000:g} um across the cell")

    # wells and implants
    wells = layers.get("nwell", [])
    if not any(r[1] == t.nwell[0] and r[3] == t.nwell[1] and r[0] <= 0 and r[2] >= width for r in wells):
        faults.append(f"no nwell from y = {t.nwell[0] / 1000:g} to {t.nwell[1] / 1000:g} um across the cell")
    hints = {key: [int(v) * UNIT for v in value] for key, value in properties.items() if key.startswith("MASKHINTS_")}
    for implant, spans in sorted(implant_spans(t, name == t.tap_cell).items()):
        values = hints.get(f"MASKHINTS_{implant}", [])
        drawn = db.Region([db.Box(*values[n:n + 4]) for n in range(0, len(values) - 3, 4)])
        wanted = db.Region([db.Box(0, low, width, high) for low, high in spans])
        if len(values) % 4 or not (drawn ^ wanted).is_empty():
            shown = ", ".join(f"{low / 1000:g} to {high / 1000:g}" for low, high in spans)
            faults.append(f"{implant} is not exactly y = {shown} um across the cell")

    # cuts that Magic would merge into one the abstract does not show
    for layer, space in CUT_SPACE.items():
        cuts = sorted(set(layers.get(layer, [])))
        for n, first in enumerate(cuts):
            for second in cuts[n + 1:]:
                if second[0] - first[2] >= space:
                    break
                dx = max(second[0] - first[2], first[0] - second[2], 0)
                dy = max(second[1] - first[3], first[1] - second[3], 0)
                gap = (dx * dx + dy * dy) ** 0.5
                if gap < space:
                    faults.append(f"{layer} cuts at ({first[0] / 1000:g}, {first[1] / 1000:g}) and "
                                  f"({second[0] / 1000:g}, {second[1] / 1000:g}) are {gap / 1000:g} um apart, "
                                  f"under {space / 1000:g} um")

    # pins
    points = t.access_points(width)
    li = db.Region([db.Box(*r) for key in ("locali", "polycont", "ndiffc", "pdiffc", "viali") for r in layers.get(key, [])]).merged()
    cuts = db.Region([db.Box(*r) for r in layers.get("viali", [])])
    metal = db.Region([db.Box(*r) for key in ("metal1", "viali", "via1") for r in layers.get(key, [])]).merged()
    for layer, box, text, is_port in labels:
        if not is_port or text in ("VPWR", "VGND"):
            continue
        if layer != "locali":
            faults.append(f"the pin {text} is not on li1")
            continue
        spot = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        pin = li.interacting(db.Region(db.Box(spot[0] - 1, spot[1] - 1, spot[0] + 1, spot[1] + 1)))
        if spot not in points or (pin & db.Region(_square(spot, 85))).area() != 170 * 170:
            faults.append(f"the pin {text} is not labelled on li1 covering an access point")
            continue
        own_cuts = cuts & pin
        own_metal = metal.interacting(own_cuts)
        others, other_cuts = metal - own_metal, cuts - own_cuts
        landings = [db.Box(spot[0] - 145, spot[1] - 115, spot[0] + 145, spot[1] + 115),
                    db.Box(spot[0] - 115, spot[1] - 145, spot[0] + 115, spot[1] + 145)]
        if not any((db.Region(landing) & others.sized(LANDING_SPACE - 1)).is_empty() for landing in landings) or \
                not (db.Region(_square(spot, 85)) & other_cuts.sized(MCON_SPACE - 1)).is_empty():
            faults.append(f"the pin {text} has no room for an mcon landing at ({spot[0] / 1000:g}, {spot[1] / 1000:g})")
    return faults


def implant_spans(t, tap=False):
    """The y spans of NSDM and PSDM that the template gives a cell, TAP's islands cut in."""
    if not tap:
        return {"NSDM": [(0, t.implant)], "PSDM": [(t.implant, t.height)]}
    (p_low, p_high), (n_low, n_high) = t.tap_pisland, t.tap_nisland
    return {"NSDM": [(0, p_low), (p_high, t.implant), (n_low, n_high)],
            "PSDM": [(p_low, p_high), (t.implant, n_low), (n_high, t.height)]}


def lef_area(path):
    """The SIZE of a LEF macro as an area in um2."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no abstract at {path}")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not found:
        raise CheckError(f"{path} has no SIZE line")
    return float(found.group(1)) * float(found.group(2))


def area_limits(path=None):
    """{cell: largest area in um2} from the specification's area rows that bind."""
    path = Path(path or ROOT / "signoff" / "ignis.limits.toml")
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the area rows of {path}: {error}") from None
    return {row["figure"].split(".")[0]: float(row["max"]) for row in rows
            if row.get("figure", "").endswith(".area_um2") and "max" in row and not row.get("stretch")}


def area_faults(names=None, lef_dir=None):
    """Cells whose placement area, the LEF SIZE, passes the specification's limit."""
    limits, faults = area_limits(), []
    for name, limit in sorted(limits.items()):
        if names is not None and name not in names:
            continue
        area = lef_area(Path(lef_dir or ROOT / "lef") / f"{name}.lef")
        if area > limit + 1e-9:
            faults.append(f"{name} covers {area:.4f} um2, over its limit of {limit:g} um2")
    return faults


# ------------------------------------------------------------------------------
# Pin escapes
# ------------------------------------------------------------------------------

def read_abstract(path):
    """({pin: {layer: Region}}, {pin: use}, {layer: Region} of the OBS, width in nm) of a one-macro LEF."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no abstract at {path}")
    pins, uses, obstruction = {}, {}, {}
    width = owner = layer = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "SIZE":
                width = round(float(words[1]) * 1000)
            elif words[0] == "PIN":
                owner, layer = words[1], None
                pins[owner] = {}
            elif words[0] == "USE" and owner:
                uses[owner] = words[1].lower()
            elif words[0] == "OBS":
                owner, layer = None, None
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                if layer is None or len(words) != 5:
                    raise ValueError
                rect = db.Box(*(round(float(v) * 1000) for v in words[1:5]))
                shapes = pins[owner] if owner else obstruction
                shapes.setdefault(layer, db.Region()).insert(rect)
            elif words[0] == "END" and len(words) > 1 and words[1] == owner:
                owner, layer = None, None
        except (ValueError, IndexError, KeyError):
            raise CheckError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if width is None:
        raise CheckError(f"{path} has no SIZE line")
    return pins, uses, obstruction, width


def _landings(point, size):
    (x, y), (long, short) = point, size
    return [db.Box(x - long // 2, y - short // 2, x + long // 2, y + short // 2),
            db.Box(x - short // 2, y - long // 2, x + short // 2, y + long // 2)]


def _clear(shape, foreign):
    return (foreign.sized(METAL_SPACE - 1) & db.Region(shape)).is_empty()


def _met1_run(x1, x2, y, foreign):
    wire = db.Box(min(x1, x2) - WIRE_HALF, y - WIRE_HALF, max(x1, x2) + WIRE_HALF, y + WIRE_HALF)
    return _clear(wire, foreign)


def pin_escape(pin, foreign, width, t):
    """The first way out of a pin for a block router, or None.

    A pin escapes up through a via2 on its own met2, up through a via1 on a met2
    track reached along a met1 track, or sideways on met1 out of the cell.
    """
    met2, step = pin.get("met2", db.Region()), t.access_x_step
    for polygon in met2.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            middle_x, middle_y = (box.left + box.right) // 10 * 5, (box.bottom + box.top) // 10 * 5
            spots = [(x, middle_y) for x in range(box.left, box.right + 1, 5)]
            spots += [(middle_x, y) for y in range(box.bottom, box.top + 1, 5)]
            for spot in spots:
                if any(_clear(landing, foreign.get("met2", db.Region())) for landing in _landings(spot, VIA2_LANDING)):
                    return f"via2 on its met2 at ({spot[0] / 1000:g}, {spot[1] / 1000:g})"
    met2_x = t.tracks["met2"]["x"]
    columns = range(met2_x[1], width, met2_x[0])
    rows = [t.track_y(j) for j in range(1, t.height // t.pitch)]
    li, met1 = pin.get("li1", db.Region()), pin.get("met1", db.Region())
    foreign1, foreign2 = foreign.get("met1", db.Region()), foreign.get("met2", db.Region())
    for y in rows:
        starts = []
        for x in range(step, width, step):
            spot = db.Box(x - 1, y - 1, x + 1, y + 1)
            if not met1.interacting(db.Region(spot)).is_empty():
                starts.append(x)
            elif (li & db.Region(_square((x, y), 85))).area() == 170 * 170 and \
                    any(_clear(landing, foreign1) for landing in _landings((x, y), MCON_LANDING)):
                starts.append(x)
        for start in starts:
            for x in columns:
                if _met1_run(start, x, y, foreign1) and \
                        any(_clear(landing, foreign1) for landing in _landings((x, y), VIA1_LANDING)) and \
                        any(_clear(landing, foreign2) for landing in _landings((x, y), VIA1_LANDING)):
                    return f"via1 at ({x / 1000:g}, {y / 1000:g}) from ({start / 1000:g}, {y / 1000:g})"
            for edge in (0, width):
                if _met1_run(start, edge, y, foreign1):
                    return f"met1 out of the cell at ({edge / 1000:g}, {y / 1000:g})"
    return None


def escape_faults(path, t):
    """Signal pins of an abstract that a block router cannot leave by."""
    pins, uses, obstruction, width = read_abstract(path)
    faults = []
    for name, shapes in pins.items():
        if uses.get(name, "signal") != "signal":
            continue
        foreign = {}
        for layer in ("met1", "met2"):
            region = obstruction.get(layer, db.Region()).dup()
            for other, other_shapes in pins.items():
                if other != name:
                    region += other_shapes.get(layer, db.Region())
            foreign[layer] = region.merged()
        if pin_escape(shapes, foreign, width, t) is None:
            faults.append(f"the pin {name} has no escape: no via2 on its met2, no via1 on a met2 track along a "
                          f"met1 track, no met1 run out of the cell")
    return faults


def _square(point, half):
    return db.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half)


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or cells.NAMES
    try:
        t = template.load()
        failed = 0
        for name in names:
            faults = check_cell(name, t) + area_faults([name]) + escape_faults(ROOT / "lef" / f"{name}.lef", t)
            faults += lvt.faults(name)
            print(f"{'FAIL' if faults else 'pass'}  {name}" + "".join(f"\n      {fault}" for fault in faults))
            failed += bool(faults)
    except (CheckError, template.TemplateError, cdl.SchematicError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
