// Drives br_dor2_f1's model through clean cycles and falls of A and B in evaluate.
`timescale 1ns/1ps
module dor2_model_tb;
  reg a = 1'b0;
  reg b = 1'b0;
  `include "model_check.vh"

  br_dor2_f1 dut (.A(a), .B(b), .CLK(clk), .Y(y));

  initial begin
    // clean cycle: B rises in precharge
    #1 b = 1'b1;
    #1 expect(1'b0, "precharge");
    clk = 1'b1;
    #1 expect(1'b1, "evaluate");
    clk = 1'b0;
    #1 expect(1'b0, "precharge after");

    // inputs low, A rising in evaluate
    b = 1'b0;
    #1 clk = 1'b1;
    #1 expect(1'b0, "evaluate, inputs low");
    a = 1'b1;
    #1 expect(1'b1, "A rises");
    b = 1'b1;
    #1 expect(1'b1, "B rises");

    // A falls while B is high: X is discharged through B
    a = 1'b0;
    #1 expect(1'b1, "A falls, B high");
    clk = 1'b0;
    #1 expect(1'b0, "precharge");

    // B falls in evaluate with A low
    clk = 1'b1;
    #1 expect(1'b1, "B alone");
    b = 1'b0;
    #1 expect(1'bx, "B falls");
    clk = 1'b0;
    #1 expect(1'b0, "precharge clears");

    // A falls in evaluate with B low
    a = 1'b1;
    #1 clk = 1'b1;
    #1 expect(1'b1, "A alone");
    a = 1'b0;
    #1 expect(1'bx, "A falls");
    b = 1'b1;
    #1 expect(1'bx, "B rises after");
    clk = 1'b0;
    #1 expect(1'b0, "next precharge");

    finish;
  end
endmodule
