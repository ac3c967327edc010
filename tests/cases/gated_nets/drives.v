// Every safe receiver family at a drive other than 1, on every plain input
module drives (input [2:0] a, input s, input s_b, output [5:0] y);
    wire f1, f2, f3, h1, h2, h3;
    cvg_nand2_f_1 u1 (.A(a[0]), .B(a[1]), .S(s), .Y(f1));
    cvg_a21oi_f_1 u2 (.A1(a[0]), .A2(a[1]), .B1(a[2]), .S(s), .Y(f2));
    cvg_inv_f_1 u3 (.A(a[2]), .S(s), .Y(f3));
    sky130_fd_sc_hd__nand2_4 r1 (.A(s), .B(f1), .Y(y[0]));
    sky130_fd_sc_hd__nand3_2 r2 (.A(f2), .B(f3), .C(s), .Y(y[1]));
    sky130_fd_sc_hd__and3_4 r3 (.A(s), .B(f1), .C(f3), .X(y[2]));
    cvg_nor2_h_1 u4 (.A(a[0]), .B(a[1]), .S_B(s_b), .Y(h1));
    cvg_o21ai_h_1 u5 (.A1(a[0]), .A2(a[1]), .B1(a[2]), .S_B(s_b), .Y(h2));
    cvg_nor2_h_1 u6 (.A(a[2]), .B(a[0]), .S_B(s_b), .Y(h3));
    sky130_fd_sc_hd__or2_0 r4 (.A(h1), .B(s_b), .X(y[3]));
    sky130_fd_sc_hd__nor3_4 r5 (.A(s_b), .B(h2), .C(h3), .Y(y[4]));
    sky130_fd_sc_hd__or3_2 r6 (.A(h3), .B(h2), .C(s_b), .X(y[5]));
endmodule
