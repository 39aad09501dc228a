// Drives the timed br_dor2_f1 through clean cycles and falls of A and B in evaluate.
`timescale 1ns/1ps
module gate_dor2_tb;
  reg a = 1'b0;
  reg b = 1'b0;
  `include "gate_domino.vh"

  br_dor2_f1 dut (.A(a), .B(b), .CLK(clk), .Y(y));

  initial begin
    read_evaluate;

    // clean cycle, A rises in precharge
    #settle a = 1'b1;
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

    // A rises in evaluate, B low
    a = 1'b0;
    #settle clk = 1'b1;
    #settle expect(1'b0, "evaluate, inputs low");
    a = 1'b1;
    start = $realtime;
    #settle expect(1'b1, "A rises");
    $display("data A %0.4f", rose - start);
    clk = 1'b0;

    // B rises in evaluate, A low
    a = 1'b0;
    #settle clk = 1'b1;
    #settle expect(1'b0, "evaluate, inputs low");
    b = 1'b1;
    start = $realtime;
    #settle expect(1'b1, "B rises");
    $display("data B %0.4f", rose - start);

    // B falls in evaluate with A low
    b = 1'b0;
    #settle expect(1'bx, "B falls");
    b = 1'b1;
    #settle expect(1'bx, "B rises again");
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
