// Models assembled from lib_sample.lib by brdyn::assemble_verilog.

// High-skew inverter.
`timescale 1ns/1ps
`celldefine
module br_hsinv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // Delays at input slew 0.2166 ns and load 0.00416 pF
  specify
    (A => Y)                     = (0.10301, 0.09014);
  endspecify
endmodule
`endcelldefine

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

  // A fall in evaluate leaves X part-discharged, so Y is unknown until the next precharge.
  always @(negedge A or negedge B)
    if (CLK === 1'b1)
      fell = 1'b1;

  always @(CLK)
    if (CLK !== 1'b1)
      fell = 1'b0;

  assign Y = fell ? 1'bx : (CLK & A & B);

  // Delays at input slew 0.2166 ns and load 0.00416 pF
  specify
    (posedge CLK => (Y : CLK))   = 0.14289;
    (negedge CLK => (Y : CLK))   = 0.08875;
    (posedge A => (Y : A))       = 0.16405;
    (posedge B => (Y : B))       = 0.17203;
  endspecify
endmodule
`endcelldefine
