# ------------------------------------------------------------------------------
# FAHN_X1.py    Hybrid full adder placement, inverted inputs
# ------------------------------------------------------------------------------

from . import Cell

# FAH_X1's chains with the carry-in inverter at the end of the carry stage,
# which shares its rails. No cut carries more than four nets.
CELL = Cell(
    "FAHN_X1", "logic",
    function={"CO": "!((A_N&B_N)|(CI_N&(A_N|B_N)))", "S": "!(A_N^B_N^CI_N)"},
    nrow=("XN MN1 VGND MN2 XN MN3 CO MN5 NC MN4 VGND MN12 CI | "
          "B_N MN6 XNOR1 MN7 A_N | "
          "P MN10 XNOR2 MN9 CI | "
          "S MN11 VGND MN8 P").split(),
    prow=("XP MP1 VPWR MP2 XP MP3 CO MP5 PC MP4 VPWR MP12 CI | "
          "VPWR MP6 Y1 MP7 XNOR1 | "
          "XNOR2 MP10 Y2 MP9 VPWR | "
          "S MP11 VPWR MP8 P").split(),
    lvt=("MN1", "MN2", "MN3", "MN4", "MN5"),
)
