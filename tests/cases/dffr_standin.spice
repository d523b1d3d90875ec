* ------------------------------------------------------------------------------
* dffr_standin.spice    Stand-in D flip-flop with active-low reset
* ------------------------------------------------------------------------------
* Transmission-gate master and slave with NAND feedback for the reset, as
* DFFR_X1 is planned, drawn from no layout. Q is captured on the rising edge
* of CLK, and RESET_B low clears both latches (Q = 0, QN = 1).

.subckt dffr_standin D CLK RESET_B Q QN VPWR VGND

* clock buffers
Xn1 clkn CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 clkn CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
Xn2 clkp clkn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 clkp clkn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* master: D passes while CLK is low
Xn3 D clkn m1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp3 D clkp m1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xn4 m2 m1 mx VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn5 mx RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp4 m2 m1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xp5 m2 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xn6 m3 m2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp6 m3 m2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xn7 m3 clkp m1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp7 m3 clkn m1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* slave: the master passes while CLK is high
Xn8 m2 clkp s1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp8 m2 clkn s1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xn9 s2 s1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp9 s2 s1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
Xn10 s3 s2 sx VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn11 sx RESET_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp10 s3 s2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xp11 s3 RESET_B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xn12 s3 clkn s1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp12 s3 clkp s1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* outputs
Xn13 Q s1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp13 Q s1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xn14 QN s2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp14 QN s2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15

.ends dffr_standin
