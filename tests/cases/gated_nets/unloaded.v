// A gated output with no load
module unloaded (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__inv_1 u2 (.A(s), .Y(y));
endmodule
