// Footed domino AND2. Its inputs may rise in either phase of CLK and may fall only while CLK is low.
`timescale 1ns/1ps
`celldefine
module br_dand2_f1 (A, B, CLK, Y);
  input A;
  input B;
  input CLK;
  output Y;

  reg fell;

  initial fell = 1'b0;

  // A fall in evaluate leaves X part-discharged, so Y is unknown until the next precharge. While the
  // other input is low, the pull-down was never on and Y stays low.
  always @(negedge A)
    if (CLK === 1'b1 && B !== 1'b0)
      fell = 1'b1;

  always @(negedge B)
    if (CLK === 1'b1 && A !== 1'b0)
      fell = 1'b1;

  always @(CLK)
    if (CLK !== 1'b1)
      fell = 1'b0;

  assign Y = fell ? 1'bx : (CLK & A & B);
endmodule
`endcelldefine
