// The three-input chain into nand2b_1, written receiver first and chain head last
module reversed (input in1, input in2, input in3, output out3);
    wire n1, n2;
    sky130_fd_sc_hd__nand2b_1 u3 (.A_N(n2), .B(in3), .Y(out3));
    cvg_inv_f_1 u2 (.A(n1), .S(in3), .Y(n2));
    cvg_nand2_f_1 u1 (.A(in1), .B(in2), .S(in3), .Y(n1));
endmodule
