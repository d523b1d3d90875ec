# ------------------------------------------------------------------------------
# TIE_X1.py    Tie cell placement
# ------------------------------------------------------------------------------

from . import Cell

# Each output is a drain. The nfet's gate is wired to the VPWR source of the
# pfet beside it and the pfet's gate to the nfet's VGND source, so no output
# reaches a gate. Each column holds one device, and its empty half is "-".
CELL = Cell(
    "TIE_X1", "logic",
    function={"HI": "1", "LO": "0"},
    nrow="LO MN VGND - _".split(),
    prow="_ - VPWR MP HI".split(),
    parasitics="c",
)
