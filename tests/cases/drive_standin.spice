* ------------------------------------------------------------------------------
* drive_standin.spice    Behavioural cells for the drive bench
* ------------------------------------------------------------------------------

* INV_X1 is an ideal inverter behind a resistance (rdrive). The kit's inv_4 and buf_4 follow their logic
* through an inner node charged at a planted rate, so the output crosses 50%
* the planted time (rise, fall, s) after the input does. The output is a
* voltage source, so the loads leave the delay alone. Each input carries a
* planted capacitance (cin, F) and each cell draws a planted static current
* from its supply (leak, A). With stuck=1 the output holds low.
.param rise=60p fall=60p cin=2f leak=0 stuck=0
.param steep=40 cinner=1f rdrive=10k

.func bit(v, supply) {0.5*(1 + tanh(steep*(v/supply - 0.5)))}
.func rate(target, now, up, down) {(target - now)*ln(2)*cinner/(target > now ? up : down)}

.subckt INV_X1 A Y VPWR VGND
By inner VGND V = {v(VPWR, VGND)*(1 - bit(v(A, VGND), v(VPWR, VGND)))}
Rout inner Y {rdrive}
.ends INV_X1

.subckt follow logic out VPWR VGND
Bcharge VGND inner I = {rate(v(logic, VGND), v(inner, VGND), rise, fall)}
Cinner inner VGND {cinner}
Bout out VGND V = {v(inner, VGND)}
Bleak VPWR VGND I = {leak}
.ends follow

.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
Cin A VGND {cin}
Blogic logic VGND V = {v(VPWR, VGND)*(1 - stuck)*(1 - bit(v(A, VGND), v(VPWR, VGND)))}
Xout logic Y VPWR VGND follow
.ends sky130_fd_sc_hd__inv_4

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
Cin A VGND {cin}
Blogic logic VGND V = {v(VPWR, VGND)*(1 - stuck)*bit(v(A, VGND), v(VPWR, VGND))}
Xout logic X VPWR VGND follow
.ends sky130_fd_sc_hd__buf_4
