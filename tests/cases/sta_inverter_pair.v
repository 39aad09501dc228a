// Two domino stages with a kit inverter then br_hsinv_1 between them.
module sta_inverter_pair (CLK, A, B, C, Y);
    input CLK, A, B, C;
    output Y;
    wire middle, inverted, restored;

    br_dand2_f1 first (.A(A), .B(B), .CLK(CLK), .Y(middle));
    sg13g2_inv_1 invert (.A(middle), .Y(inverted));
    br_hsinv_1 restore (.A(inverted), .Y(restored));
    br_dand2_f1 second (.A(restored), .B(C), .CLK(CLK), .Y(Y));
endmodule
