# ------------------------------------------------------------------------------
# template.py    Row template reader
# ------------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

GRID_NM = 5
IMPLANT_MIN = 380    # least nsdm and psdm width and spacing
KITS = ("sky130A",)


class TemplateError(Exception):
    pass


def nm(microns):
    """Round a length in um to whole nm, refusing one off the 5 nm grid."""
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6 or value % GRID_NM:
        raise TemplateError(f"{microns} um is off the {GRID_NM} nm grid")
    return value


@dataclass(frozen=True)
class Template:
    path: Path
    kit: str
    site: str
    height: int
    pitch: int
    site_width: int
    tracks: dict
    rail_width: int
    strap_width: int
    mcon_pitch: int
    ndiff: tuple
    pdiff: tuple
    channel: tuple
    gate_pitch: int
    gate_length: int
    end_inset: int
    poly_contact_y: int
    pad_li1: tuple
    contact_pitch: int
    edge_margin: int
    strip_stop: int
    nwell: tuple
    implant: int
    access_x_step: int
    gate_rows: tuple
    node_rows: tuple
    tap_cell: str
    tap_max_sites: int
    tap_distance: int
    latchup: int
    tap_pisland: tuple
    tap_nisland: tuple

    def access_points(self, width):
        """Every pin access point inside a cell of this width, in nm."""
        gates = [(x, self.track_y(row)) for x in range(self.gate_pitch, width, self.gate_pitch) for row in self.gate_rows]
        nodes = [(x, self.track_y(row)) for x in range(self.gate_pitch // 2, width, self.gate_pitch) for row in self.node_rows]
        return gates + nodes

    def track_y(self, index):
        return self.pitch // 2 + index * self.pitch

    def pdk_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise TemplateError("PDK_ROOT is not set")
        path = Path(root) / self.kit
        if not path.is_dir():
            raise TemplateError(f"the kit {self.kit} is not under {root}")
        return path


def _get(table, key, where):
    if key not in table:
        raise TemplateError(f"{where}: no '{key}'")
    return table[key]


def _pair(value, where):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) for v in value)):
        raise TemplateError(f"{where}: wants two numbers, has {value!r}")
    low, high = (nm(v) for v in value)
    if low >= high:
        raise TemplateError(f"{where}: {value} is empty")
    return low, high


def load(path=None):
    path = Path(path or ROOT / "tech" / "template.toml")
    if not path.is_file():
        raise TemplateError(f"no template at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not TOML ({error})") from None
    try:
        kit = _get(data, "kit", "template")
        if kit not in KITS:
            raise TemplateError(f"the kit '{kit}' is not one this library is drawn for ({', '.join(KITS)})")
        row, rails, bands = data["row"], data["rails"], data["bands"]
        gates, diffusion, wells = data["gates"], data["diffusion"], data["wells"]
        access, taps = data["access"], data["taps"]
        tracks = {layer: {axis: tuple(nm(v) for v in pair) for axis, pair in value.items()}
                  for layer, value in data["tracks"].items()}
        made = Template(
            path=path, kit=kit, site=_get(row, "site", "row"),
            height=nm(_get(row, "height", "row")), pitch=nm(_get(row, "pitch", "row")),
            site_width=nm(_get(row, "width", "row")), tracks=tracks,
            rail_width=nm(rails["met1_width"]), strap_width=nm(rails["strap_width"]),
            mcon_pitch=nm(rails["mcon_pitch"]),
            ndiff=_pair(bands["ndiff"], "bands.ndiff"), pdiff=_pair(bands["pdiff"], "bands.pdiff"),
            channel=_pair(bands["channel"], "bands.channel"),
            gate_pitch=nm(gates["pitch"]), gate_length=nm(gates["length"]), end_inset=nm(gates["end_inset"]),
            poly_contact_y=nm(gates["contact_y"]), pad_li1=_pair(gates["pad_li1"], "gates.pad_li1"),
            contact_pitch=nm(diffusion["contact_pitch"]), edge_margin=nm(diffusion["edge_margin"]),
            strip_stop=nm(diffusion["strip_stop"]),
            nwell=_pair(wells["nwell"], "wells.nwell"), implant=nm(wells["implant"]),
            access_x_step=nm(access["x_step"]), gate_rows=tuple(access["gate_rows"]),
            node_rows=tuple(access["node_rows"]),
            tap_cell=taps["cell"], tap_max_sites=int(taps["max_sites"]), tap_distance=nm(taps["distance"]),
            latchup=nm(taps["latchup_um"]),
            tap_pisland=_pair(taps["p_island"], "taps.p_island"), tap_nisland=_pair(taps["n_island"], "taps.n_island"))
    except KeyError as error:
        raise TemplateError(f"{path}: no table or key {error}") from None
    except (TypeError, ValueError) as error:
        raise TemplateError(f"{path}: a value has the wrong type ({error})") from None
    _check(made)
    return made


def _check(t):
    """Relations between the numbers that drawing relies on."""
    faults = []
    if t.height % t.pitch:
        faults.append("the row height is not a whole number of track pitches")
    if t.gate_pitch != t.site_width:
        faults.append("the gate pitch must equal the site width")
    if not t.ndiff[1] <= t.channel[0] < t.channel[1] <= t.pdiff[0]:
        faults.append("the channel must lie between the diffusion bands")
    if not t.ndiff[1] < t.implant < t.pdiff[0] or not t.ndiff[1] < t.nwell[0] < t.pdiff[0]:
        faults.append("the well and implant edges must lie between the diffusion bands")
    if t.nwell[1] <= t.height:
        faults.append("the nwell must reach past the top edge to merge with the flipped row above")
    if t.tap_max_sites * t.site_width > 2 * t.tap_distance:
        faults.append("the tap pitch is longer than twice the tap distance")
    if t.tap_distance + t.site_width > t.latchup:
        faults.append("the tap distance leaves diffusion beyond the latch-up limit")
    edges = (0, *t.tap_pisland, t.implant, *t.tap_nisland, t.height)
    if any(high - low < IMPLANT_MIN for low, high in zip(edges, edges[1:])):
        faults.append(f"the tap islands must lie inside their implant bands, every piece {IMPLANT_MIN / 1000:g} um or more")
    rows = t.gate_rows + t.node_rows
    if not t.gate_rows or not t.node_rows or any(not 0 < row < t.height // t.pitch for row in rows):
        faults.append("access rows must be tracks strictly between the rails")
    if faults:
        raise TemplateError(f"{t.path}: " + "; ".join(faults))
