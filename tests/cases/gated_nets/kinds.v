// A footer cell into a header cell on the same net
module kinds (input a, input b, input s, output y);
    wire g, h;
    cvg_nand2_f_1 u1 (.A(a), .B(b), .S(s), .Y(g));
    cvg_nor2_h_1 u2 (.A(g), .B(b), .S_B(s), .Y(h));
    sky130_fd_sc_hd__nor2_1 u3 (.A(h), .B(s), .Y(y));
endmodule
