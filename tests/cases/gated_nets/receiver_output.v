// The sleep net is the receiver's output, not its side input
module receiver_output (input a, input b, output y);
    wire g, s;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__nand2_1 u2 (.A(g), .B(b), .Y(s));
    sky130_fd_sc_hd__inv_1 u3 (.A(s), .Y(y));
endmodule
