// Two domino stages on the same CLK, the first driving A of the second.
module sta_race (CLK, A, B, C, Y);
    input CLK, A, B, C;
    output Y;
    wire middle;

    br_dand2_f1 first (.A(A), .B(B), .CLK(CLK), .Y(middle));
    br_dand2_f1 second (.A(middle), .B(C), .CLK(CLK), .Y(Y));
endmodule
