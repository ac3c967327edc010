// A footer inverter into a kit NAND whose other input is the sleep net
module footer (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__nand2_1 u2 (.A(g), .B(s), .Y(y));
endmodule
