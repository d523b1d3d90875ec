* ------------------------------------------------------------------------------
* hybrid_standin.spice    Behavioural stand-ins for the swing and xnor benches
* ------------------------------------------------------------------------------

* Logic follows the cells' functions; each output or XNOR node sits at a planted
* share of VDD when high (*_high) and when low (*_low).
.param s_high=1 s_low=0 carry_high=1 carry_low=0
.param xnor1_high=1 xnor2_high=1 xnor_low=0
.param steep=40

.func bit(v, supply) {0.5*(1 + tanh(steep*(v/supply - 0.5)))}
.func odd(a, b) {a + b - 2*a*b}
.func level(x, low, high, supply) {supply*(low + (high - low)*x)}

.subckt INV_X1 A Y VPWR VGND
By Y VGND V = {v(VPWR, VGND)*(1 - bit(v(A, VGND), v(VPWR, VGND)))}
.ends INV_X1

.subckt FAH_X1 A B CI CON S VPWR VGND
Ba bit_a VGND V = {bit(v(A, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {bit(v(B, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {bit(v(CI, VGND), v(VPWR, VGND))}
Bxnor1 xnor1 VGND V = {level(1 - odd(v(bit_a), v(bit_b)), xnor_low, xnor1_high, v(VPWR, VGND))}
Bxnor2 xnor2 VGND V = {level(1 - odd(odd(v(bit_a), v(bit_b)), v(bit_c)), xnor_low, xnor2_high, v(VPWR, VGND))}
Bs S VGND V = {level(odd(odd(v(bit_a), v(bit_b)), v(bit_c)), s_low, s_high, v(VPWR, VGND))}
Bcon CON VGND V = {level(1 - (v(bit_a)*v(bit_b) + v(bit_c)*odd(v(bit_a), v(bit_b))), carry_low, carry_high, v(VPWR, VGND))}
.ends FAH_X1

.subckt FAHN_X1 A_N B_N CI_N CO S VPWR VGND
Ba bit_a VGND V = {1 - bit(v(A_N, VGND), v(VPWR, VGND))}
Bb bit_b VGND V = {1 - bit(v(B_N, VGND), v(VPWR, VGND))}
Bc bit_c VGND V = {1 - bit(v(CI_N, VGND), v(VPWR, VGND))}
Bxnor1 xnor1 VGND V = {level(1 - odd(v(bit_a), v(bit_b)), xnor_low, xnor1_high, v(VPWR, VGND))}
Bxnor2 xnor2 VGND V = {level(1 - odd(odd(v(bit_a), v(bit_b)), v(bit_c)), xnor_low, xnor2_high, v(VPWR, VGND))}
Bs S VGND V = {level(odd(odd(v(bit_a), v(bit_b)), v(bit_c)), s_low, s_high, v(VPWR, VGND))}
Bco CO VGND V = {level(v(bit_a)*v(bit_b) + v(bit_c)*odd(v(bit_a), v(bit_b)), carry_low, carry_high, v(VPWR, VGND))}
.ends FAHN_X1
