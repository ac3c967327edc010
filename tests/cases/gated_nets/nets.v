// A footer cell into a footer cell asleep on another net
module nets (input a, input s, input t, output y);
    wire g, h;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    cvg_inv_f_1 u2 (.A(g), .S(t), .Y(h));
    sky130_fd_sc_hd__nand2_1 u3 (.A(h), .B(t), .Y(y));
endmodule
