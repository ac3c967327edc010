// A gated output that puts another gated cell to sleep
module sleep_pin (input a, input b, input s, output y);
    wire g, h;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    cvg_inv_f_1 u2 (.A(b), .S(g), .Y(h));
    sky130_fd_sc_hd__nand2_1 u3 (.A(h), .B(g), .Y(y));
endmodule
