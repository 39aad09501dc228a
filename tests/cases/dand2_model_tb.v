// Drives br_dand2_f1's model through clean cycles and falls of A and B in evaluate.
`timescale 1ns/1ps
module dand2_model_tb;
  reg a = 1'b0;
  reg b = 1'b0;
  `include "model_check.vh"

  br_dand2_f1 dut (.A(a), .B(b), .CLK(clk), .Y(y));

  initial begin
    // clean cycle: inputs rise in precharge
    #1 a = 1'b1; b = 1'b1;
    #1 expect(1'b0, "precharge");
    clk = 1'b1;
    #1 expect(1'b1, "evaluate");
    clk = 1'b0;
    #1 expect(1'b0, "precharge after");

    // B low, A rising in evaluate
    a = 1'b0; b = 1'b0;
    #1 clk = 1'b1;
    #1 expect(1'b0, "evaluate, inputs low");
    b = 1'b1;
    #1 expect(1'b0, "B rises");
    a = 1'b1;
    #1 expect(1'b1, "A rises");

    // A falls in evaluate
    a = 1'b0;
    #1 expect(1'bx, "A falls");
    a = 1'b1;
    #1 expect(1'bx, "A rises again");
    clk = 1'b0;
    #1 expect(1'b0, "next precharge");

    // B falls in evaluate while A is high
    clk = 1'b1;
    #1 expect(1'b1, "clean evaluate");
    b = 1'b0;
    #1 expect(1'bx, "B falls");
    clk = 1'b0;
    #1 expect(1'b0, "precharge clears");

    // A falls in evaluate while B is low, then B rises: the pull-down never conducts
    b = 1'b0;
    #1 clk = 1'b1;
    a = 1'b0;
    #1 expect(1'b0, "A falls, B low");
    b = 1'b1;
    #1 expect(1'b0, "B rises after");
    a = 1'b1;
    #1 expect(1'b1, "A rises again");
    clk = 1'b0;
    #1 expect(1'b0, "last precharge");

    finish;
  end
endmodule
