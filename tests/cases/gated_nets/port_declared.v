// Ports declared in the body, as the flow writes them; the gated output is a port alone
module port_declared (a, s, y);
 input a;
 input s;
 output [0:1] y;

 cvg_inv_f_1 u1 (.A(a),
    .S(s),
    .Y(y[1]));
 sky130_fd_sc_hd__inv_1 u2 (.A(s),
    .Y(y[0]));
endmodule
