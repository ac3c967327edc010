// Two modules in one file
module first (input a, input s, output y);
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(y));
endmodule
module second (input a, output y);
    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
