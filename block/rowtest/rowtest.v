// ------------------------------------------------------------------------------
// rowtest.v    Routed test block of every ignis row cell
// ------------------------------------------------------------------------------
// An 8-bit ripple adder of FAM_X1 and a 4-bit ripple adder of FAH_X1 and
// FAHN_X1 in turn, both with a carry-in of zero, between registers on every
// operand and sum. The adders are instantiated, synthesis maps the registers
// to DFFR_X1, the inversions to INV_X1 and the constants to TIE_X1.

module rowtest (clk, reset_b, a, b, s, co, ha, hb, hs, hco);
    input        clk;
    input        reset_b;
    input  [7:0] a;
    input  [7:0] b;
    output [7:0] s;
    output       co;
    input  [3:0] ha;
    input  [3:0] hb;
    output [3:0] hs;
    output       hco;

    // Operand registers
    reg [7:0] a_q;
    reg [7:0] b_q;
    reg [3:0] ha_q;
    reg [3:0] hb_q;

    always @(posedge clk or negedge reset_b)
        if (!reset_b) begin
            a_q  <= 8'b0;
            b_q  <= 8'b0;
            ha_q <= 4'b0;
            hb_q <= 4'b0;
        end else begin
            a_q  <= a;
            b_q  <= b;
            ha_q <= ha;
            hb_q <= hb;
        end

    // Mirror adder chain
    // FAM_X1 is self-dual, so the chain takes every input inverted and
    // carries inverted values. Its carry-in of zero is therefore 1'b1.
    wire [7:0] s_n;
    wire [8:0] carry_n;

    assign carry_n[0] = 1'b1;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : mirror
            FAM_X1 adder (.A(~a_q[bit_index]), .B(~b_q[bit_index]), .CI(carry_n[bit_index]),
                          .CO(carry_n[bit_index + 1]), .S(s_n[bit_index]));
        end
    endgenerate

    // Hybrid adder chain
    // Odd bits take inverted operands and the inverted carry that the even
    // bit before them gives, so no inverter is on the carry path.
    wire [3:0] hsum;
    wire [3:1] hcarry;
    wire       hcarry_out;

    FAH_X1  hbit0 (.A(ha_q[0]), .B(hb_q[0]), .CI(1'b0), .CON(hcarry[1]), .S(hsum[0]));
    FAHN_X1 hbit1 (.A_N(~ha_q[1]), .B_N(~hb_q[1]), .CI_N(hcarry[1]), .CO(hcarry[2]), .S(hsum[1]));
    FAH_X1  hbit2 (.A(ha_q[2]), .B(hb_q[2]), .CI(hcarry[2]), .CON(hcarry[3]), .S(hsum[2]));
    FAHN_X1 hbit3 (.A_N(~ha_q[3]), .B_N(~hb_q[3]), .CI_N(hcarry[3]), .CO(hcarry_out), .S(hsum[3]));

    // Sum registers
    reg [7:0] s_q;
    reg       co_q;
    reg [3:0] hs_q;
    reg       hco_q;

    always @(posedge clk or negedge reset_b)
        if (!reset_b) begin
            s_q   <= 8'b0;
            co_q  <= 1'b0;
            hs_q  <= 4'b0;
            hco_q <= 1'b0;
        end else begin
            s_q   <= ~s_n;
            co_q  <= ~carry_n[8];
            hs_q  <= hsum;
            hco_q <= hcarry_out;
        end

    assign s   = s_q;
    assign co  = co_q;
    assign hs  = hs_q;
    assign hco = hco_q;
endmodule
