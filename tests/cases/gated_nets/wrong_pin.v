// A receiver connected on a pin that its cell does not have
module wrong_pin (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__nand2_1 u2 (.A(g), .C(s), .Y(y));
endmodule
