// Drives the timed br_dor2_f1 through clean cycles and falls of A and B in evaluate.
`timescale 1ns/1ps
module gate_dor2_tb;
  localparam real settle = 2.0;  // past every delay at the specify point
  localparam real early = 0.005; // how long before the evaluate delay Y must still be low

  reg a = 1'b0;
  reg b = 1'b0;
  reg clk = 1'b0;
  wire y;
  real evaluate;                 // CLK rise to Y rise, given as +evaluate=
  real start;
  real rose;
  real fell;
  integer errors = 0;

  br_dor2_f1 dut (.A(a), .B(b), .CLK(clk), .Y(y));

  always @(y)
    if (y === 1'b1)
      rose = $realtime;
    else if (y === 1'b0)
      fell = $realtime;

  task expect(input value, input [8*40-1:0] what);
    if (y !== value) begin
      $display("FAIL %0s: Y = %b at %0.3f ns, expected %b", what, y, $realtime, value);
      errors = errors + 1;
    end
  endtask

  initial begin
    if (!$value$plusargs("evaluate=%f", evaluate) || evaluate <= 2 * early) begin
      $display("FAIL no evaluate delay above %0.3f ns given", 2 * early);
      $finish;
    end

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
