module eqsel_r1 (CLK, a, b, y);
  input CLK;
  input a;
  input b;
  output y;
  wire a_h;

  br_dbuf_f1 rail (.A(a), .CLK(CLK), .Y(a_h));
  br_dxor2_f1 differ (.A(a_h), .B(b), .CLK(CLK), .Y(y));
endmodule
