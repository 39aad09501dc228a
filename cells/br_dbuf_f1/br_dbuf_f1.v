// Footed domino buffer. Its input may rise in either phase of CLK and may fall only while CLK is low.
`timescale 1ns/1ps
`celldefine
module br_dbuf_f1 (A, CLK, Y);
  input A;
  input CLK;
  output Y;

  reg fell;

  initial fell = 1'b0;

  // A fall in evaluate leaves X part-discharged, so Y is unknown until the next precharge.
  always @(negedge A)
    if (CLK === 1'b1)
      fell = 1'b1;

  always @(CLK)
    if (CLK !== 1'b1)
      fell = 1'b0;

  assign Y = fell ? 1'bx : (CLK & A);
endmodule
`endcelldefine
