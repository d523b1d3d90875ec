# ------------------------------------------------------------------------------
# FAH_X1.py    Hybrid full adder placement
# ------------------------------------------------------------------------------

from . import Cell

# Four chains: the carry stage, the first XNOR's pass gates under its PMOS
# stack, the second XNOR, and the two restoring inverters. S crosses the
# channel at the last chain break, and no cut carries more than four nets.
CELL = Cell(
    "FAH_X1", "logic",
    function={"CON": "!((A&B)|(CI&(A|B)))", "S": "A^B^CI"},
    nrow=("XN MN1 VGND MN2 XN MN3 CON MN5 NC MN4 VGND | "
          "A MN7 XNOR1 MN6 B | "
          "P MN10 XNOR2 MN9 CI | "
          "S MN11 VGND MN8 P").split(),
    prow=("XP MP1 VPWR MP2 XP MP3 CON MP5 PC MP4 VPWR | "
          "XNOR1 MP7 Y1 MP6 VPWR | "
          "XNOR2 MP10 Y2 MP9 VPWR | "
          "S MP11 VPWR MP8 P").split(),
    lvt=("MN1", "MN2", "MN3", "MN4", "MN5"),
)
