// A comparator port list around kit cells alone
module comparator_gated (input [7:0] a, input [7:0] b, output gt, output eq);
    sky130_fd_sc_hd__nor2b_1 u_gt (.A(b[0]), .B_N(a[0]), .Y(gt));
    sky130_fd_sc_hd__xnor2_1 u_eq (.A(a[0]), .B(b[0]), .Y(eq));
endmodule
