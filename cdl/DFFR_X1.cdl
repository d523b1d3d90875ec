* ------------------------------------------------------------------------------
* DFFR_X1.cdl    Rising-edge flip-flop, active-low reset
* ------------------------------------------------------------------------------
.SUBCKT DFFR_X1 CLK D RESET_B Q QN VPWR VGND
*.PININFO CLK:I D:I RESET_B:I Q:O QN:O VPWR:B VGND:B

* clock inverters, CLKN = !CLK and CLKP = CLK
MN1 CLKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP1 CLKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
MN2 CLKP CLKN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP2 CLKP CLKN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* master input gate, open while CLK is low
MN3 M CLKN D VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MP3 M CLKP D VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* master NAND, MB = !(M RESET_B)
MN4 MB M XM VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MN5 XM RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MP4 MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
MP5 MB RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* master feedback inverter and gate, closed while CLK is high
MN6 MF MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP6 MF MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN7 M CLKP MF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP7 M CLKN MF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave input gate, open while CLK is high
MN8 S CLKP MB VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MP8 S CLKN MB VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* slave inverter, SB = !S
MN9 SB S VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP9 SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* slave NAND, SF = !(SB RESET_B), and feedback gate, closed while CLK is low
MN10 SF SB XS VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN11 XS RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP10 SF SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP11 SF RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN12 S CLKN SF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP12 S CLKP SF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters, Q = !S and QN = !SB
MN13 Q S VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP13 Q S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
MN14 QN SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP14 QN SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS DFFR_X1
