* ------------------------------------------------------------------------------
* FAH_X1.cdl    Hybrid full adder, 22 transistors
* ------------------------------------------------------------------------------
.SUBCKT FAH_X1 A B CI CON S VPWR VGND
*.PININFO A:I B:I CI:I CON:O S:O VPWR:B VGND:B

* carry stage with no output inverter, CON = !(A B + CI (A + B))
MP1 XP A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP2 XP B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP3 CON CI XP VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP4 PC A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MP5 CON B PC VPWR sky130_fd_pr__pfet_01v8 w=1.415 l=0.15
MN1 XN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN2 XN B VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN3 CON CI XN VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN4 NC A VGND VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15
MN5 CON B NC VGND sky130_fd_pr__nfet_01v8 w=0.73 l=0.15

* first XNOR, XNOR1 = !(A ^ B), high at VDD less an NMOS threshold when A = B = 1
MP6 Y1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP7 XNOR1 B Y1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN6 XNOR1 A B VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
MN7 XNOR1 B A VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15

* restoring inverter, P = A ^ B
MP8 P XNOR1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN8 P XNOR1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15

* second XNOR, XNOR2 = !(P ^ CI)
MP9 Y2 P VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MP10 XNOR2 CI Y2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN9 XNOR2 P CI VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN10 XNOR2 CI P VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* restoring inverter, S = A ^ B ^ CI
MP11 S XNOR2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MN11 S XNOR2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.81 l=0.15
.ENDS FAH_X1
