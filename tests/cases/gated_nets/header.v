/* A header cell into a NOR, with escaped names and the sleep net written two ways */
module header (input [1:0] a, input [1:0] s_b, output y);
    wire \gated.net ;
    cvg_nor2_h_1 \u1.gate  (.A(a[1]), .B(a[0]), .S_B(s_b [1]), .Y(\gated.net ));
    sky130_fd_sc_hd__nor2_1 u2 (.A(\gated.net ), .B(s_b[1]), .Y(y));
endmodule
