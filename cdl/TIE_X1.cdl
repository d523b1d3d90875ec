* ------------------------------------------------------------------------------
* TIE_X1.cdl    Tie-high and tie-low outputs
* ------------------------------------------------------------------------------
.SUBCKT TIE_X1 HI LO VPWR VGND
*.PININFO HI:O LO:O VPWR:B VGND:B
MN LO VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
MP HI VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS TIE_X1
