// Drives the timed br_dand2_f1 through clean cycles and a fall of A in evaluate.
`timescale 1ns/1ps
module gate_dand2_tb;
  reg a = 1'b0;
  reg b = 1'b0;
  `include "gate_domino.vh"

  br_dand2_f1 dut (.A(a), .B(b), .CLK(clk), .Y(y));

  initial begin
    read_evaluate;

    // clean cycle, inputs rise in precharge
    #settle a = 1'b1; b = 1'b1;
    #settle expect(1'b0, "precharge");
    clk = 1'b1;
    start = $realtime;
    #(evaluate - early) expect(1'b0, "just before the evaluate delay");
    #settle expect(1'b1, "evaluate");
    $display("evaluate %0.4f", rose - start);
    clk = 1'b0;
    start = $realtime;
    #settle expect(1'b0, "precharge after");
    $display("precharge %0.4f", fell - start);

    // A rises in evaluate
    a = 1'b0;
    #settle clk = 1'b1;
    #settle expect(1'b0, "evaluate, A low");
    a = 1'b1;
    start = $realtime;
    #settle expect(1'b1, "A rises");
    $display("data A %0.4f", rose - start);
    clk = 1'b0;

    // B rises in evaluate
    b = 1'b0;
    #settle clk = 1'b1;
    #settle expect(1'b0, "evaluate, B low");
    b = 1'b1;
    start = $realtime;
    #settle expect(1'b1, "B rises");
    $display("data B %0.4f", rose - start);

    // A falls in evaluate
    a = 1'b0;
    #settle expect(1'bx, "A falls");
    a = 1'b1;
    #settle expect(1'bx, "A rises again");
    #settle expect(1'bx, "end of evaluate");
    clk = 1'b0;
    #settle expect(1'b0, "next precharge");

    // clean cycle after
    clk = 1'b1;
    #settle expect(1'b1, "clean evaluate");
    clk = 1'b0;
    #settle expect(1'b0, "clean precharge");

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
