// A kit flip-flop clocked on the rise of CLK drives a domino data input.
module sta_flop (CLK, D, B, Y);
    input CLK, D, B;
    output Y;
    wire launch;

    sg13g2_dfrbpq_1 flop (.CLK(CLK), .D(D), .RESET_B(1'b1), .Q(launch));
    br_dand2_f1 domino (.A(launch), .B(B), .CLK(CLK), .Y(Y));
endmodule
