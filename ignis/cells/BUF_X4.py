# ------------------------------------------------------------------------------
# BUF_X4.py    Buffer placement, first stage then four fingers
# ------------------------------------------------------------------------------

from . import Cell

CELL = Cell(
    "BUF_X4", "logic",
    function={"X": "A"},
    nrow="AN MN1 VGND MN2 X MN3 VGND MN4 X MN5 VGND".split(),
    prow="AN MP1 VPWR MP2 X MP3 VPWR MP4 X MP5 VPWR".split(),
)
