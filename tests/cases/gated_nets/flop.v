// A gated output on the D input of a flop whose reset is the sleep net
module flop (input a, input clk, input s, output q);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    sky130_fd_sc_hd__dfrtp_1 u2 (.CLK(clk), .D(g), .RESET_B(s), .Q(q));
endmodule
