// A gated output buffered on its way to the receiver
module buffer (input a, input s, output y);
    wire g, g_buffered;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__buf_1 u2 (.A(g), .X(g_buffered));
    sky130_fd_sc_hd__nand2_1 u3 (.A(g_buffered), .B(s), .Y(y));
endmodule
