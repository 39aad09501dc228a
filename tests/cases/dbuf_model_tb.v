// Drives br_dbuf_f1's model through clean cycles and a fall of A in evaluate.
`timescale 1ns/1ps
module dbuf_model_tb;
  reg a = 1'b0;
  `include "model_check.vh"

  br_dbuf_f1 dut (.A(a), .CLK(clk), .Y(y));

  initial begin
    // clean cycle: A rises in precharge
    #1 a = 1'b1;
    #1 expect(1'b0, "precharge");
    clk = 1'b1;
    #1 expect(1'b1, "evaluate");
    clk = 1'b0;
    #1 expect(1'b0, "precharge after");

    // A rising in evaluate
    a = 1'b0;
    #1 clk = 1'b1;
    #1 expect(1'b0, "evaluate, A low");
    a = 1'b1;
    #1 expect(1'b1, "A rises");

    // A falls in evaluate
    a = 1'b0;
    #1 expect(1'bx, "A falls");
    a = 1'b1;
    #1 expect(1'bx, "A rises again");
    clk = 1'b0;
    #1 expect(1'b0, "next precharge");

    // A falls in precharge, which is legal
    a = 1'b0;
    #1 expect(1'b0, "A falls in precharge");
    clk = 1'b1;
    #1 expect(1'b0, "evaluate, A low");

    finish;
  end
endmodule
