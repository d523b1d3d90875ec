* ------------------------------------------------------------------------------
* BUF_X4.cdl    Buffer, four drives
* ------------------------------------------------------------------------------
.SUBCKT BUF_X4 A X VPWR VGND
*.PININFO A:I X:O VPWR:B VGND:B

* first stage
MN1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15

* output stage, four fingers
MN2 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN3 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN5 X AN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP2 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP3 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP4 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MP5 X AN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS BUF_X4
