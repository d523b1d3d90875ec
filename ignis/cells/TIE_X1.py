# ------------------------------------------------------------------------------
# TIE_X1.py    Tie cell placement
# ------------------------------------------------------------------------------

from . import Cell

# Each output is a drain. The nfet's gate is wired to the VPWR source of the
# pfet beside it and the pfet's gate to the nfet's VGND source, so no output
# reaches a gate. Each column holds one device, and its empty half is "-".
# MN is 0.75 um wide because at 0.65 um the LO strip reached no pin access
# track. MP has INV_X1's 1.00 um, since at 0.42 um the HI strip reached none.
CELL = Cell(
    "TIE_X1", "logic",
    function={"HI": "1", "LO": "0"},
    nrow="LO MN VGND - _".split(),
    prow="_ - VPWR MP HI".split(),
    parasitics="c",
)
