// A header cell into a NAND whose other input is the sleep net
module header_nand (input a, input b, input s_b, output y);
    wire h;
    cvg_nor2_h_1 u1 (.A(a), .B(b), .S_B(s_b), .Y(h));
    sky130_fd_sc_hd__nand2_1 u2 (.A(s_b), .B(h), .Y(y));
endmodule
