// A kit flip-flop on a second clock SCLK drives a domino data input.
module sta_other (CLK, SCLK, D, B, Y);
    input CLK, SCLK, D, B;
    output Y;
    wire launch;

    sg13g2_dfrbpq_1 flop (.CLK(SCLK), .D(D), .RESET_B(1'b1), .Q(launch));
    br_dand2_f1 domino (.A(launch), .B(B), .CLK(CLK), .Y(Y));
endmodule
