# ------------------------------------------------------------------------------
# FAM_X1_two_chains.toml    Earlier FAM_X1 column order, seven nets at one cut
# ------------------------------------------------------------------------------
# The placement of ignis/cells/FAM_X1.py up to commit 21247b1. Seven nets cross
# the cut right of the second CI gate, where six met1 tracks are free.

nrow = "XN MN1 VGND MN2 XN MN3 CON MN5 NC MN4 VGND | S MN14 VGND MN6 ZN MN7 VGND MN8 ZN MN9 SN MN12 NS2 MN11 NS1 MN10 VGND MN13 CO _"
prow = "XP MP1 VPWR MP2 XP MP3 CON MP5 PC MP4 VPWR | S MP14 VPWR MP6 ZP MP7 VPWR MP8 ZP MP9 SN MP12 PS2 MP11 PS1 MP10 VPWR MP13 CO _"
