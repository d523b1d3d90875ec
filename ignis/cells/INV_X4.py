# ------------------------------------------------------------------------------
# INV_X4.py    Inverter placement, four fingers
# ------------------------------------------------------------------------------

from . import Cell

CELL = Cell(
    "INV_X4", "logic",
    function={"Y": "!A"},
    nrow="VGND MN1 Y MN2 VGND MN3 Y MN4 VGND".split(),
    prow="VPWR MP1 Y MP2 VPWR MP3 Y MP4 VPWR".split(),
)
