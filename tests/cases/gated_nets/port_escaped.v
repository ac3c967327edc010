// A gated output on an escaped port, second in a list declared in the body
module port_escaped (a, s, y, \g.out );
 input a;
 input s;
 output y, \g.out ;

 cvg_inv_f_1 u1 (.A(a),
    .S(s),
    .Y(\g.out ));
 sky130_fd_sc_hd__nand2_1 u2 (.A(\g.out ),
    .B(s),
    .Y(y));
endmodule
