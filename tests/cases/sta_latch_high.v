// A kit latch transparent while CLK is high drives a domino data input.
module sta_latch_high (CLK, D, B, Y);
    input CLK, D, B;
    output Y;
    wire launch;

    sg13g2_dlhq_1 latch (.GATE(CLK), .D(D), .Q(launch));
    br_dand2_f1 domino (.A(launch), .B(B), .CLK(CLK), .Y(Y));
endmodule
