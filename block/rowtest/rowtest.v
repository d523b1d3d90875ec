// ------------------------------------------------------------------------------
// rowtest.v    Routed test block of every ignis row cell
// ------------------------------------------------------------------------------
// An 8-bit ripple adder of FAM_X1 and a 4-bit ripple adder of FAH_X1 and
// FAHN_X1 in turn, both with a carry-in of zero. The adders are instantiated,
// and synthesis maps the inversions to INV_X1 and the constants to TIE_X1.

module rowtest (a, b, s, co, ha, hb, hs, hco);
    input  [7:0] a;
    input  [7:0] b;
    output [7:0] s;
    output       co;
    input  [3:0] ha;
    input  [3:0] hb;
    output [3:0] hs;
    output       hco;

    // Mirror adder chain
    // FAM_X1 is self-dual, so the chain takes every input inverted and
    // carries inverted values. Its carry-in of zero is therefore 1'b1.
    wire [7:0] s_n;
    wire [8:0] carry_n;

    assign carry_n[0] = 1'b1;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : mirror
            FAM_X1 adder (.A(~a[bit_index]), .B(~b[bit_index]), .CI(carry_n[bit_index]),
                          .CO(carry_n[bit_index + 1]), .S(s_n[bit_index]));
        end
    endgenerate

    assign s  = ~s_n;
    assign co = ~carry_n[8];

    // Hybrid adder chain
    // Odd bits take inverted operands and the inverted carry that the even
    // bit before them gives, so no inverter is on the carry path.
    wire [3:1] hcarry;

    FAH_X1  hbit0 (.A(ha[0]), .B(hb[0]), .CI(1'b0), .CON(hcarry[1]), .S(hs[0]));
    FAHN_X1 hbit1 (.A_N(~ha[1]), .B_N(~hb[1]), .CI_N(hcarry[1]), .CO(hcarry[2]), .S(hs[1]));
    FAH_X1  hbit2 (.A(ha[2]), .B(hb[2]), .CI(hcarry[2]), .CON(hcarry[3]), .S(hs[2]));
    FAHN_X1 hbit3 (.A_N(~ha[3]), .B_N(~hb[3]), .CI_N(hcarry[3]), .CO(hco), .S(hs[3]));
endmodule
