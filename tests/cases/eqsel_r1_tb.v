// Runs the eqsel_r1 netlist at gate level over edge vectors and seeded random ones.
`timescale 1ns/1ps
module eqsel_r1_tb;
  localparam integer randoms = 128;
  localparam integer shown = 10;  // failing vectors printed in full

  reg clk = 1'b0;
  reg [7:0] a = 8'h00;
  reg [7:0] b = 8'h00;
  reg [7:0] p = 8'h00;
  reg [7:0] q = 8'h00;
  wire [7:0] y;
  wire eq;
  wire done;

  real half;                      // each phase of CLK, given as +half=
  real read;                      // CLK fall to the output check and the next inputs, given as +read=
  integer seed;                   // given as +seed=
  integer vectors = 0;
  integer errors = 0;
  integer position;
  integer count;
  reg [1:0] kind;

  eqsel_r1 dut (.CLK(clk), .a(a), .b(b), .p(p), .q(q), .y(y), .eq(eq), .done(done));

  // The outputs are read once the output latches have closed and the domino stages have precharged,
  // so that a latch still open in the low phase shows as a wrong y or eq.
  task check;
    begin
      vectors = vectors + 1;
      if (y !== (a == b ? p : q) || eq !== (a == b) || done !== 1'b1) begin
        errors = errors + 1;
        if (errors <= shown)
          $display("FAIL a %h b %h p %h q %h: y %h eq %b done %b, expected y %h eq %b done 1",
                   a, b, p, q, y, eq, done, a == b ? p : q, a == b);
      end
    end
  endtask

  // Inputs change while CLK is low and the input latches are open.
  task cycle(input [7:0] next_a, input [7:0] next_b, input [7:0] next_p, input [7:0] next_q);
    begin
      a = next_a;
      b = next_b;
      p = next_p;
      q = next_q;
      #(half - read) clk = 1'b1;
      #half clk = 1'b0;
      #read check;
    end
  endtask

  initial begin
    if (!$value$plusargs("half=%f", half) || !$value$plusargs("read=%f", read)
        || !$value$plusargs("seed=%d", seed) || read <= 0 || read >= half) begin
      $display("FAIL +half=, +read= below it and +seed= must be given");
      $finish;
    end
    #read;

    // EDGE VECTORS
    cycle(8'h00, 8'h00, 8'h00, 8'h00);
    cycle(8'hff, 8'hff, 8'hff, 8'hff);
    cycle(8'h00, 8'h00, 8'hff, 8'h00);
    cycle(8'h00, 8'h00, 8'h00, 8'hff);
    cycle(8'hff, 8'hff, 8'h00, 8'hff);
    cycle(8'ha5, 8'ha5, 8'h3c, 8'hc3);
    cycle(8'h00, 8'hff, 8'hff, 8'h00);
    cycle(8'hff, 8'h00, 8'h00, 8'hff);
    for (position = 0; position < 8; position = position + 1) begin
      cycle(8'h5a, 8'h5a ^ (8'h01 << position), 8'hff, 8'h00);
      cycle(8'h01 << position, 8'h01 << position, 8'hff, 8'h00);
    end

    // RANDOM VECTORS
    // A quarter of them have a == b and a quarter differ in one bit, which random bytes seldom give.
    for (count = 0; count < randoms; count = count + 1) begin
      a = $random(seed);
      kind = $random(seed);
      position = {$random(seed)} % 8;
      case (kind)
        2'd0: b = a;
        2'd1: b = a ^ (8'h01 << position);
        default: b = $random(seed);
      endcase
      cycle(a, b, $random(seed), $random(seed));
    end

    $display("vectors %0d", vectors);
    if (errors == 0)
      $display("PASS");
    else
      $display("FAIL %0d of %0d vectors wrong", errors, vectors);
    $finish;
  end
endmodule
