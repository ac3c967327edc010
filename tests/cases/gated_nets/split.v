// The sleep net buffered on its way to the receiver
module split (input a, input b, input s, output y);
    wire g, s_buffered;
    cvg_nand2_f_1 u1 (.A(a), .B(b), .S(s), .Y(g));
    sky130_fd_sc_hd__buf_1 u2 (.A(s), .X(s_buffered));
    sky130_fd_sc_hd__nand2_1 u3 (.A(g), .B(s_buffered), .Y(y));
endmodule
