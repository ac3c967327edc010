// A footer cell into a NOR whose other input is the sleep net
module footer_nor (input a, input b, input s, output y);
    wire g;
    cvg_nand2_f_1 u1 (.A(a), .B(b), .S(s), .Y(g));
    sky130_fd_sc_hd__nor2_1 u2 (.A(g), .B(s), .Y(y));
endmodule
