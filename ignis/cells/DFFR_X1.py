# ------------------------------------------------------------------------------
# DFFR_X1.py    Reset flip-flop placement
# ------------------------------------------------------------------------------

from . import Cell

# Six chains: the clock inverters, the master's two gates, the master NAND with
# its feedback inverter, the slave's two gates, the slave NAND with the QN
# inverter, and the slave and Q inverters. The nfet and pfet of one gate take
# opposite clocks, so each column pairs the nfet of one gate with the pfet of
# the other, and D, MF, MB and SF change rows across a gate pair. SF and MF
# have no gate, so they cross the channel at the chain breaks beside them.
# No cut carries more than five nets.
CELL = Cell(
    "DFFR_X1", "logic",
    nrow=("CLKN MN1 VGND MN2 CLKP | "
          "D MN3 M MN7 MF | "
          "MF MN6 VGND MN5 XM MN4 MB | "
          "MB MN8 S MN12 SF | "
          "SF MN10 XS MN11 VGND MN14 QN | "
          "Q MN13 VGND MN9 SB").split(),
    prow=("CLKN MP1 VPWR MP2 CLKP | "
          "MF MP7 M MP3 D | "
          "MF MP6 VPWR MP5 MB MP4 VPWR | "
          "SF MP12 S MP8 MB | "
          "VPWR MP10 SF MP11 VPWR MP14 QN | "
          "Q MP13 VPWR MP9 SB").split(),
)
