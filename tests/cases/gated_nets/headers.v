// A header cell into a header cell on one net, into a kit NOR
module headers (input a, input b, input c, input s_b, output y);
    wire h1, h2;
    cvg_nor2_h_1 u1 (.A(a), .B(b), .S_B(s_b), .Y(h1));
    cvg_o21ai_h_1 u2 (.A1(h1), .A2(b), .B1(c), .S_B(s_b), .Y(h2));
    sky130_fd_sc_hd__nor2_1 u3 (.A(s_b), .B(h2), .Y(y));
endmodule
