// A header cell into and3_1 with the sleep net on B, whose output follows A only while C is 1
module header_and3 (input a, input b, input c, input s_b, output y);
    wire h;
    cvg_nor2_h_1 u1 (.A(a), .B(b), .S_B(s_b), .Y(h));
    sky130_fd_sc_hd__and3_1 u2 (.A(h), .B(s_b), .C(c), .X(y));
endmodule
