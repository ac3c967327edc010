// A gated net into two footer cells on one net, the first unloaded, the second into a buffer
module branch (input a, input s, output y);
    wire g, h, k;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    cvg_inv_f_1 u2 (.A(g), .S(s), .Y(h));
    cvg_inv_f_1 u3 (.A(g), .S(s), .Y(k));
    sky130_fd_sc_hd__buf_1 u4 (.A(k), .X(y));
endmodule
