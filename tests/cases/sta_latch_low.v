// A kit latch transparent while CLK is low drives a domino data input.
module sta_latch_low (CLK, D, B, Y);
    input CLK, D, B;
    output Y;
    wire launch;

    sg13g2_dllrq_1 latch (.GATE_N(CLK), .D(D), .RESET_B(1'b1), .Q(launch));
    br_dand2_f1 domino (.A(launch), .B(B), .CLK(CLK), .Y(Y));
endmodule
