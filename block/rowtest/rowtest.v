// ------------------------------------------------------------------------------
// rowtest.v    Routed test block of every ignis row cell
// ------------------------------------------------------------------------------
// An 8-bit ripple adder of FAM_X1 and a 4-bit ripple adder of FAH_X1 and
// FAHN_X1 in turn, with INV_X1 on their inputs and outputs, INV_X4 on co and
// BUF_X4 on hco. TIE_X1 gives the hybrid chain its carry in. TAP, FILL1 and
// FILL2 are placed by the flow, so only logic cells appear here.

module rowtest (a, b, ci, s, co, ha, hb, hs, hco);
    input  [7:0] a;
    input  [7:0] b;
    input        ci;
    output [7:0] s;
    output       co;
    input  [3:0] ha;
    input  [3:0] hb;
    output [3:0] hs;
    output       hco;

    wire [7:0] a_n;
    wire [7:0] b_n;
    wire [7:0] s_n;
    wire [8:0] carry;
    wire [3:1] hcarry;
    wire       ha1_n, hb1_n, ha3_n, hb3_n;
    wire       hci, hco_n;

    // Mirror adder chain
    INV_X1 a0_inv  (.A(a[0]), .Y(a_n[0]));
    INV_X1 a1_inv  (.A(a[1]), .Y(a_n[1]));
    INV_X1 a2_inv  (.A(a[2]), .Y(a_n[2]));
    INV_X1 a3_inv  (.A(a[3]), .Y(a_n[3]));
    INV_X1 a4_inv  (.A(a[4]), .Y(a_n[4]));
    INV_X1 a5_inv  (.A(a[5]), .Y(a_n[5]));
    INV_X1 a6_inv  (.A(a[6]), .Y(a_n[6]));
    INV_X1 a7_inv  (.A(a[7]), .Y(a_n[7]));
    INV_X1 b0_inv  (.A(b[0]), .Y(b_n[0]));
    INV_X1 b1_inv  (.A(b[1]), .Y(b_n[1]));
    INV_X1 b2_inv  (.A(b[2]), .Y(b_n[2]));
    INV_X1 b3_inv  (.A(b[3]), .Y(b_n[3]));
    INV_X1 b4_inv  (.A(b[4]), .Y(b_n[4]));
    INV_X1 b5_inv  (.A(b[5]), .Y(b_n[5]));
    INV_X1 b6_inv  (.A(b[6]), .Y(b_n[6]));
    INV_X1 b7_inv  (.A(b[7]), .Y(b_n[7]));
    INV_X1 ci_inv   (.A(ci), .Y(carry[0]));
    FAM_X1 bit0     (.A(a_n[0]), .B(b_n[0]), .CI(carry[0]), .CO(carry[1]), .S(s_n[0]));
    FAM_X1 bit1     (.A(a_n[1]), .B(b_n[1]), .CI(carry[1]), .CO(carry[2]), .S(s_n[1]));
    FAM_X1 bit2     (.A(a_n[2]), .B(b_n[2]), .CI(carry[2]), .CO(carry[3]), .S(s_n[2]));
    FAM_X1 bit3     (.A(a_n[3]), .B(b_n[3]), .CI(carry[3]), .CO(carry[4]), .S(s_n[3]));
    FAM_X1 bit4     (.A(a_n[4]), .B(b_n[4]), .CI(carry[4]), .CO(carry[5]), .S(s_n[4]));
    FAM_X1 bit5     (.A(a_n[5]), .B(b_n[5]), .CI(carry[5]), .CO(carry[6]), .S(s_n[5]));
    FAM_X1 bit6     (.A(a_n[6]), .B(b_n[6]), .CI(carry[6]), .CO(carry[7]), .S(s_n[6]));
    FAM_X1 bit7     (.A(a_n[7]), .B(b_n[7]), .CI(carry[7]), .CO(carry[8]), .S(s_n[7]));
    INV_X1 s0_inv  (.A(s_n[0]), .Y(s[0]));
    INV_X1 s1_inv  (.A(s_n[1]), .Y(s[1]));
    INV_X1 s2_inv  (.A(s_n[2]), .Y(s[2]));
    INV_X1 s3_inv  (.A(s_n[3]), .Y(s[3]));
    INV_X1 s4_inv  (.A(s_n[4]), .Y(s[4]));
    INV_X1 s5_inv  (.A(s_n[5]), .Y(s[5]));
    INV_X1 s6_inv  (.A(s_n[6]), .Y(s[6]));
    INV_X1 s7_inv  (.A(s_n[7]), .Y(s[7]));
    INV_X4 co_inv   (.A(carry[8]), .Y(co));

    // Hybrid adder chain: odd bits take inverted operands and the inverted
    // carry that the even bit before them gives, so no inverter is on the carry path.
    TIE_X1 hci_tie  (.HI(), .LO(hci));
    FAH_X1 hbit0    (.A(ha[0]), .B(hb[0]), .CI(hci), .CON(hcarry[1]), .S(hs[0]));
    INV_X1 ha1_inv (.A(ha[1]), .Y(ha1_n));
    INV_X1 hb1_inv (.A(hb[1]), .Y(hb1_n));
    FAHN_X1 hbit1   (.A_N(ha1_n), .B_N(hb1_n), .CI_N(hcarry[1]), .CO(hcarry[2]), .S(hs[1]));
    FAH_X1 hbit2    (.A(ha[2]), .B(hb[2]), .CI(hcarry[2]), .CON(hcarry[3]), .S(hs[2]));
    INV_X1 ha3_inv (.A(ha[3]), .Y(ha3_n));
    INV_X1 hb3_inv (.A(hb[3]), .Y(hb3_n));
    FAHN_X1 hbit3   (.A_N(ha3_n), .B_N(hb3_n), .CI_N(hcarry[3]), .CO(hco_n), .S(hs[3]));
    BUF_X4 hco_buf  (.A(hco_n), .X(hco));
endmodule
