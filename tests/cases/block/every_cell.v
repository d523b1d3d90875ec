// every_cell.v    One instance of each ignis logic cell, as the flow writes them
module every_cell (a, b, y, z);
  input a;
  input b;
  output y;
  output z;

  wire net1;
  wire net2;
  wire one;
  wire zero;
  wire q;

  TIE_X1 tie1 (.HI(one));
  TIE_X1 tie2 (.LO(zero));
  BUF_X4 input1 (.A(a),
    .X(net1));
  INV_X1 _1_ (.A(net1),
    .Y(net2));
  INV_X4 _2_ (.A(b),
    .Y(y));
  FAM_X1 \mirror[0].adder  (.A(net2),
    .B(one),
    .CI(zero),
    .CO(z));
  FAH_X1 hbit0 (.A(a), .B(b), .CI(zero));
  FAHN_X1 hbit1 (.A_N(a), .B_N(b), .CI_N(one));
  DFFR_X1 \q$_DFF_PN0_  (.CLK(a),
    .D(net2),
    .Q(q),
    .RESET_B(one));
endmodule
