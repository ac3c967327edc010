// A footer inverter into a footer AOI on one net, into a kit NAND3
module footers (input a, input b, input c, input s, output y);
    wire f1, f2;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(f1));
    cvg_a21oi_f_1 u2 (.A1(b), .A2(f1), .B1(c), .S(s), .Y(f2));
    sky130_fd_sc_hd__nand3_1 u3 (.A(f2), .B(b), .C(s), .Y(y));
endmodule
