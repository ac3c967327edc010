// Gated 8-bit magnitude comparator, drawn by hand from kit and cvg cells
//
// The comparator merges bit pairs, then nibbles, then the two nibbles, each time as
// G = Gh | (Eh & Gl). The lower operand of a merge matters only while the upper half
// is equal, so its last gate is a cvg cell put to sleep by the upper half's equal
// signal: a footer cell on Eh into a NAND or AND with Eh, or a header cell on !Eh
// into a NOR with !Eh. Each gated net has no other load.
module comparator_gated (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       gt,
    output wire       eq
);

    wire [7:0] eq_bit;
    wire gt5, gt4, gt3, gt2, gt1, gt0, lt3, ngt7, ngt6, ge1;
    wire e76, e54, e32, e10, e_hi, ne_hi, ne32;
    wire g6_gated, r76, ng76;
    wire ng54_gated, g54_gated, r_hi, g_hi;
    wire ng32_gated, g32;
    wire ng10_gated, q_lo;
    wire ng_lo_gated, q_top;
    wire ne_lo_gated, e_lo_gated;

    // Bit compares
    sky130_fd_sc_hd__xnor2_1 u_eq7 (.A(a[7]), .B(b[7]), .Y(eq_bit[7]));
    sky130_fd_sc_hd__xnor2_1 u_eq6 (.A(a[6]), .B(b[6]), .Y(eq_bit[6]));
    sky130_fd_sc_hd__xnor2_1 u_eq5 (.A(a[5]), .B(b[5]), .Y(eq_bit[5]));
    sky130_fd_sc_hd__xnor2_1 u_eq4 (.A(a[4]), .B(b[4]), .Y(eq_bit[4]));
    sky130_fd_sc_hd__xnor2_1 u_eq3 (.A(a[3]), .B(b[3]), .Y(eq_bit[3]));
    sky130_fd_sc_hd__xnor2_1 u_eq2 (.A(a[2]), .B(b[2]), .Y(eq_bit[2]));
    sky130_fd_sc_hd__xnor2_1 u_eq1 (.A(a[1]), .B(b[1]), .Y(eq_bit[1]));
    sky130_fd_sc_hd__xnor2_1 u_eq0 (.A(a[0]), .B(b[0]), .Y(eq_bit[0]));

    sky130_fd_sc_hd__nor2b_1  u_gt5  (.A(b[5]), .B_N(a[5]), .Y(gt5));
    sky130_fd_sc_hd__nor2b_1  u_gt4  (.A(b[4]), .B_N(a[4]), .Y(gt4));
    sky130_fd_sc_hd__nor2b_1  u_gt3  (.A(b[3]), .B_N(a[3]), .Y(gt3));
    sky130_fd_sc_hd__nor2b_1  u_gt2  (.A(b[2]), .B_N(a[2]), .Y(gt2));
    sky130_fd_sc_hd__nor2b_1  u_gt1  (.A(b[1]), .B_N(a[1]), .Y(gt1));
    sky130_fd_sc_hd__nor2b_1  u_gt0  (.A(b[0]), .B_N(a[0]), .Y(gt0));
    sky130_fd_sc_hd__nor2b_1  u_lt3  (.A(a[3]), .B_N(b[3]), .Y(lt3));
    sky130_fd_sc_hd__nand2b_1 u_ngt7 (.A_N(b[7]), .B(a[7]), .Y(ngt7));
    sky130_fd_sc_hd__nand2b_1 u_ngt6 (.A_N(b[6]), .B(a[6]), .Y(ngt6));
    sky130_fd_sc_hd__nand2b_1 u_ge1  (.A_N(a[1]), .B(b[1]), .Y(ge1));

    // Equal signals of pairs and nibbles
    sky130_fd_sc_hd__and2_1  u_e76   (.A(eq_bit[7]), .B(eq_bit[6]), .X(e76));
    sky130_fd_sc_hd__and2_1  u_e54   (.A(eq_bit[5]), .B(eq_bit[4]), .X(e54));
    sky130_fd_sc_hd__and2_1  u_e32   (.A(eq_bit[3]), .B(eq_bit[2]), .X(e32));
    sky130_fd_sc_hd__nand2_1 u_ne32  (.A(eq_bit[3]), .B(eq_bit[2]), .Y(ne32));
    sky130_fd_sc_hd__and2_1  u_e10   (.A(eq_bit[1]), .B(eq_bit[0]), .X(e10));
    sky130_fd_sc_hd__and2_1  u_e_hi  (.A(e76), .B(e54), .X(e_hi));
    sky130_fd_sc_hd__nand2_1 u_ne_hi (.A(e76), .B(e54), .Y(ne_hi));

    // Pair 7:6, bit 6 asleep unless bit 7 is equal
    cvg_inv_f_1              u_g6    (.A(ngt6), .S(eq_bit[7]), .Y(g6_gated));
    sky130_fd_sc_hd__nand2_1 u_r76   (.A(g6_gated), .B(eq_bit[7]), .Y(r76));
    sky130_fd_sc_hd__and2_1  u_ng76  (.A(ngt7), .B(r76), .X(ng76));

    // Upper nibble, pair 5:4 asleep unless pair 7:6 is equal
    cvg_a21oi_f_1            u_ng54  (.A1(eq_bit[5]), .A2(gt4), .B1(gt5), .S(e76), .Y(ng54_gated));
    cvg_inv_f_1              u_g54   (.A(ng54_gated), .S(e76), .Y(g54_gated));
    sky130_fd_sc_hd__nand2_1 u_r_hi  (.A(g54_gated), .B(e76), .Y(r_hi));
    sky130_fd_sc_hd__nand2_1 u_g_hi  (.A(ng76), .B(r_hi), .Y(g_hi));

    // Pair 3:2, bit 2 asleep while bit 3 is less
    cvg_nor2_h_1             u_ng32  (.A(gt3), .B(gt2), .S_B(lt3), .Y(ng32_gated));
    sky130_fd_sc_hd__nor2_1  u_g32   (.A(ng32_gated), .B(lt3), .Y(g32));

    // Lower nibble, pair 1:0 asleep unless pair 3:2 is equal
    cvg_o21ai_h_1            u_ng10  (.A1(gt1), .A2(gt0), .B1(ge1), .S_B(ne32), .Y(ng10_gated));
    sky130_fd_sc_hd__nor2_1  u_q_lo  (.A(ng10_gated), .B(ne32), .Y(q_lo));

    // Lower nibble asleep unless the upper nibble is equal
    cvg_nor2_h_1             u_ng_lo (.A(g32), .B(q_lo), .S_B(ne_hi), .Y(ng_lo_gated));
    sky130_fd_sc_hd__nor2_1  u_q_top (.A(ng_lo_gated), .B(ne_hi), .Y(q_top));
    sky130_fd_sc_hd__or2_1   u_gt    (.A(g_hi), .B(q_top), .X(gt));

    cvg_nand2_f_1            u_ne_lo (.A(e32), .B(e10), .S(e_hi), .Y(ne_lo_gated));
    cvg_inv_f_1              u_e_lo  (.A(ne_lo_gated), .S(e_hi), .Y(e_lo_gated));
    sky130_fd_sc_hd__and2_1  u_eq    (.A(e_lo_gated), .B(e_hi), .X(eq));

endmodule
