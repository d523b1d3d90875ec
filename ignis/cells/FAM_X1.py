# ------------------------------------------------------------------------------
# FAM_X1.py    Mirror full adder placement
# ------------------------------------------------------------------------------

from . import Cell

# Three chains: the CO inverter, the carry stage and the sum stage led by the S
# inverter. CO and S each cross the channel at the chain break on their right
# and left, and no cut carries more than five nets, one short of the free
# met1 tracks.
CELL = Cell(
    "FAM_X1", "logic",
    function={"CO": "(A&B)|(CI&(A|B))", "S": "A^B^CI"},
    nrow=("VGND MN13 CO | "
          "XN MN1 VGND MN2 XN MN3 CON MN5 NC MN4 VGND | "
          "S MN14 VGND MN10 NS1 MN11 NS2 MN12 SN MN9 ZN MN6 VGND MN7 ZN MN8 VGND").split(),
    prow=("VPWR MP13 CO | "
          "XP MP1 VPWR MP2 XP MP3 CON MP5 PC MP4 VPWR | "
          "S MP14 VPWR MP10 PS1 MP11 PS2 MP12 SN MP9 ZP MP6 VPWR MP7 ZP MP8 VPWR").split(),
    lvt=("MN1", "MN2", "MN3", "MN4", "MN5"),
)
