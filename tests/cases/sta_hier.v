// The domino AND2 of sta_flop inside a module of its own.
module sta_hier_stage (CLK, A, B, Y);
    input CLK, A, B;
    output Y;

    br_dand2_f1 domino (.A(A), .B(B), .CLK(CLK), .Y(Y));
endmodule

module sta_hier (CLK, D, B, Y);
    input CLK, D, B;
    output Y;
    wire launch;

    sg13g2_dfrbpq_1 flop (.CLK(CLK), .D(D), .RESET_B(1'b1), .Q(launch));
    sta_hier_stage stage (.CLK(CLK), .A(launch), .B(B), .Y(Y));
endmodule
