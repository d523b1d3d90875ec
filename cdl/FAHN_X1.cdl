* ------------------------------------------------------------------------------
* FAHN_X1.cdl    Hybrid full adder on inverted inputs, 24 transistors
* ------------------------------------------------------------------------------
.SUBCKT FAHN_X1 A_N B_N CI_N CO S VPWR VGND
*.PININFO A_N:I B_N:I CI_N:I CO:O S:O VPWR:B VGND:B

* carry stage with no output inverter; on inverted inputs it gives
* CO = !(A_N B_N + CI_N (A_N + B_N)) = A B + CI (A + B)
MP1 XP A_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP2 XP B_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP3 CO CI_N XP VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP4 PC A_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP5 CO B_N PC VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MN1 XN A_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN2 XN B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN3 CO CI_N XN VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN4 NC A_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN5 CO B_N NC VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15

* first XNOR, XNOR1 = !(A_N ^ B_N) = !(A ^ B), high at VDD less an NMOS
* threshold when A_N = B_N = 1
MP6 Y1 A_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP7 XNOR1 B_N Y1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN6 XNOR1 A_N B_N VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MN7 XNOR1 B_N A_N VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15

* restoring inverter, P = A ^ B
MP8 P XNOR1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN8 P XNOR1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15

* true carry in for the sum, off the carry path
MP12 CI CI_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
MN12 CI CI_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* second XNOR, XNOR2 = !(P ^ CI)
MP9 Y2 P VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP10 XNOR2 CI Y2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN9 XNOR2 P CI VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MN10 XNOR2 CI P VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15

* restoring inverter, S = A ^ B ^ CI
MP11 S XNOR2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN11 S XNOR2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
.ENDS FAHN_X1
