// Two domino stages with one kit inverter between them, and a port C through another inverter.
module sta_inverter (CLK, A, B, C, Y);
    input CLK, A, B, C;
    output Y;
    wire middle, inverted, c_n;

    br_dand2_f1 first (.A(A), .B(B), .CLK(CLK), .Y(middle));
    sg13g2_inv_1 invert (.A(middle), .Y(inverted));
    sg13g2_inv_1 invert_c (.A(C), .Y(c_n));
    br_dand2_f1 second (.A(inverted), .B(c_n), .CLK(CLK), .Y(Y));
endmodule
