* ------------------------------------------------------------------------------
* INV_X4.cdl    Inverter, four drives
* ------------------------------------------------------------------------------
.SUBCKT INV_X4 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
MN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS INV_X4
