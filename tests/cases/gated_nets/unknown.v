// A cell that neither library holds
module unknown (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    nokit_nand2_1 u2 (.A(g), .B(s), .Y(y));
endmodule
