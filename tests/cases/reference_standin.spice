* ------------------------------------------------------------------------------
* reference_standin.spice    Behavioural adders for the reference bench
* ------------------------------------------------------------------------------

* Logic follows the cells' functions. Each output follows its logic through a
* capacitor charged at a planted rate, so it crosses 50% the planted time
* (*_rise, *_fall, s) after its logic value changes. Each cell draws a planted
* static current from its supply (leak, A). The kit's adder takes kit_scale
* times the delays and the current of the others.
.param sum_rise=200p sum_fall=200p carry_rise=100p carry_fall=100p leak=1u
.param steep=40 cout=1f kit_scale=2

.func bit(v, supply) {0.5*(1 + tanh(steep*(v/supply - 0.5)))}
.func odd(a, b) {a + b - 2*a*b}
.func most(a, b, c) {a*b + c*odd(a, b)}
.func rate(target, now, rise, fall) {(target - now)*ln(2)*cout/(target > now ? rise : fall)}

.subckt INV_X1 A Y VPWR VGND
By Y VGND V = {v(VPWR, VGND)*(1 - bit(v(A, VGND), v(VPWR, VGND)))}
.ends INV_X1

.subckt follow logic out VPWR VGND rise=100p fall=100p
Bcharge VGND out I = {rate(v(logic, VGND), v(out, VGND), rise, fall)}
Cout out VGND {cout}
.ends follow

.subckt adder bit_a bit_b bit_c sum carry VPWR VGND sense=1 scale=1
Bsum sum_logic VGND V = {v(VPWR, VGND)*odd(odd(v(bit_a), v(bit_b)), v(bit_c))}
Bcarry carry_logic VGND V = {v(VPWR, VGND)*(sense*most(v(bit_a), v(bit_b), v(bit_c)) + (1 - sense)*(1 - most(v(bit_a), v(bit_b), v(bit_c))))}
Xsum sum_logic sum VPWR VGND follow rise={scale*sum_rise} fall={scale*sum_fall}
Xcarry carry_logic carry VPWR VGND follow rise={scale*carry_rise} fall={scale*carry_fall}
Bleak VPWR VGND I = {scale*leak}
.ends adder

.subckt FAM_X1 A B CI CO S VPWR VGND
Ba bit_a VGND V = {bit(v(A, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {bit(v(B, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {bit(v(CI, VGND), v(VPWR, VGND))}
Xadder bit_a bit_b bit_c S CO VPWR VGND adder sense=1
.ends FAM_X1

.subckt FAH_X1 A B CI CON S VPWR VGND
Ba bit_a VGND V = {bit(v(A, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {bit(v(B, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {bit(v(CI, VGND), v(VPWR, VGND))}
Xadder bit_a bit_b bit_c S CON VPWR VGND adder sense=0
.ends FAH_X1

.subckt FAHN_X1 A_N B_N CI_N CO S VPWR VGND
Ba bit_a VGND V = {1 - bit(v(A_N, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {1 - bit(v(B_N, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {1 - bit(v(CI_N, VGND), v(VPWR, VGND))}
Xadder bit_a bit_b bit_c S CO VPWR VGND adder sense=1
.ends FAHN_X1

.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Ba bit_a VGND V = {bit(v(A, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {bit(v(B, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {bit(v(CIN, VGND), v(VPWR, VGND))}
Xadder bit_a bit_b bit_c SUM COUT VPWR VGND adder sense=1 scale={kit_scale}
.ends sky130_fd_sc_hd__fa_1
