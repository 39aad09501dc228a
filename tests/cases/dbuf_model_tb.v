// Drives br_dbuf_f1's model through clean cycles and a fall of A in evaluate.
`timescale 1ns/1ps
module dbuf_model_tb;
  reg a = 1'b0;
  reg clk = 1'b0;
  wire y;
  integer errors = 0;

  br_dbuf_f1 dut (.A(a), .CLK(clk), .Y(y));

  task expect(input value, input [8*24-1:0] what);
    if (y !== value) begin
      $display("FAIL %0s: Y = %b, expected %b", what, y, value);
      errors = errors + 1;
    end
  endtask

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

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
