// ------------------------------------------------------------------------------
// adder4.v    Example 4-bit ripple adder of ignis cells
// ------------------------------------------------------------------------------
// FAM_X1 is self-dual, so with every input inverted the chain carries inverted
// values and its outputs are inverted back at the ports.

module adder4 (a, b, ci, s, co);
    input  [3:0] a;
    input  [3:0] b;
    input        ci;
    output [3:0] s;
    output       co;

    wire [3:0] a_n;
    wire [3:0] b_n;
    wire [3:0] s_n;
    wire [4:0] carry_n;

    // Input inverters
    INV_X1 a0_inv (.A(a[0]), .Y(a_n[0]));
    INV_X1 a1_inv (.A(a[1]), .Y(a_n[1]));
    INV_X1 a2_inv (.A(a[2]), .Y(a_n[2]));
    INV_X1 a3_inv (.A(a[3]), .Y(a_n[3]));
    INV_X1 b0_inv (.A(b[0]), .Y(b_n[0]));
    INV_X1 b1_inv (.A(b[1]), .Y(b_n[1]));
    INV_X1 b2_inv (.A(b[2]), .Y(b_n[2]));
    INV_X1 b3_inv (.A(b[3]), .Y(b_n[3]));
    INV_X1 ci_inv (.A(ci),   .Y(carry_n[0]));

    // Carry chain
    FAM_X1 bit0   (.A(a_n[0]), .B(b_n[0]), .CI(carry_n[0]), .CO(carry_n[1]), .S(s_n[0]));
    FAM_X1 bit1   (.A(a_n[1]), .B(b_n[1]), .CI(carry_n[1]), .CO(carry_n[2]), .S(s_n[1]));
    FAM_X1 bit2   (.A(a_n[2]), .B(b_n[2]), .CI(carry_n[2]), .CO(carry_n[3]), .S(s_n[2]));
    FAM_X1 bit3   (.A(a_n[3]), .B(b_n[3]), .CI(carry_n[3]), .CO(carry_n[4]), .S(s_n[3]));

    // Output inverters
    INV_X1 s0_inv (.A(s_n[0]),     .Y(s[0]));
    INV_X1 s1_inv (.A(s_n[1]),     .Y(s[1]));
    INV_X1 s2_inv (.A(s_n[2]),     .Y(s[2]));
    INV_X1 s3_inv (.A(s_n[3]),     .Y(s[3]));
    INV_X1 co_inv (.A(carry_n[4]), .Y(co));
endmodule
