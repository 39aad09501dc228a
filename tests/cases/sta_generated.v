// A kit flip-flop on HALF, CLK divided by two, drives a domino data input.
module sta_generated (CLK, D, B, Y);
    input CLK, D, B;
    output Y;
    wire half, half_n, launch;

    sg13g2_dfrbpq_1 divider (.CLK(CLK), .D(half_n), .RESET_B(1'b1), .Q(half));
    sg13g2_inv_1 invert (.A(half), .Y(half_n));
    sg13g2_dfrbpq_1 flop (.CLK(half), .D(D), .RESET_B(1'b1), .Q(launch));
    br_dand2_f1 domino (.A(launch), .B(B), .CLK(CLK), .Y(Y));
endmodule
