// A header list whose second output inherits its direction
module port_continued (input a, s, output g, y);
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__nand2_1 u2 (.A(g), .B(s), .Y(y));
endmodule
