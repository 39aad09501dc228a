// High-skew inverter.
`timescale 1ns/1ps
`celldefine
module br_hsinv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
