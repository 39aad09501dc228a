// Measures the timed br_hsinv_1's rise and fall delays.
`timescale 1ns/1ps
module gate_hsinv_tb;
  localparam real settle = 2.0;  // past every delay at the specify point

  reg a = 1'b1;
  wire y;
  real start;
  real rose;
  real fell;
  integer errors = 0;

  br_hsinv_1 dut (.A(a), .Y(y));

  always @(y)
    if (y === 1'b1)
      rose = $realtime;
    else if (y === 1'b0)
      fell = $realtime;

  task expect(input value, input [8*16-1:0] what);
    if (y !== value) begin
      $display("FAIL %0s: Y = %b at %0.3f ns, expected %b", what, y, $realtime, value);
      errors = errors + 1;
    end
  endtask

  initial begin
    #settle expect(1'b0, "A high");
    a = 1'b0;
    start = $realtime;
    #settle expect(1'b1, "A falls");
    $display("rise %0.4f", rose - start);
    a = 1'b1;
    start = $realtime;
    #settle expect(1'b0, "A rises");
    $display("fall %0.4f", fell - start);

    if (errors == 0)
      $display("PASS");
    $finish;
  end
endmodule
