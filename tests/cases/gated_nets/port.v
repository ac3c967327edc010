// A gated output on a port bit as well as on its receiver
module port (input a, input s, output [1:0] y);
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(y[0]));
    sky130_fd_sc_hd__nand2_1 u2 (.A(y[0]), .B(s), .Y(y[1]));
endmodule
