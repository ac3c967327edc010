// Two footer cells on one net that drive each other, and a receiver
module loop (input s, output y);
    wire g, h;
    cvg_nand2_f_1 u1 (.A(h), .B(s), .S(s), .Y(g));
    cvg_inv_f_1 u2 (.A(g), .S(s), .Y(h));
    sky130_fd_sc_hd__nand2_1 u3 (.A(h), .B(s), .Y(y));
endmodule
