// A footer inverter into a kit AND whose other input is the sleep net
module and2 (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__and2_1 u2 (.A(s), .B(g), .X(y));
endmodule
