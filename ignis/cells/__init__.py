# ------------------------------------------------------------------------------
# __init__.py    Cell descriptions
# ------------------------------------------------------------------------------

import importlib
from dataclasses import dataclass, field

NAMES = ["TAP", "FILL1", "FILL2", "INV_X1", "INV_X4", "BUF_X4", "TIE_X1", "FAM_X1", "FAH_X1", "FAHN_X1", "DFFR_X1"]


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str                       # logic, tap or fill
    function: dict = field(default_factory=dict)
    nrow: list = field(default_factory=list)
    prow: list = field(default_factory=list)
    sites: int = 0                  # for cells with no devices
    contacts: dict = field(default_factory=dict)
    parasitics: str = "rc"
    lvt: tuple = ()                 # devices on the carry path that may use nfet_01v8_lvt
    degraded: dict = field(default_factory=dict)    # XNOR node: inputs that leave it at VDD less a threshold

    @property
    def pins(self):
        from .. import cdl
        schematic = cdl.read(self.name)
        return {pin: schematic.directions.get(pin, "inout") for pin in schematic.ports}


def load(name):
    if name not in NAMES:
        raise CellError(f"no cell named {name}")
    module = importlib.import_module(f"{__name__}.{name}")
    return module.CELL
