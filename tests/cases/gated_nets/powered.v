// A footer inverter into nand2_1, with the supply pins connected
module powered (input a, input s, output y, inout vdd, inout vss);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g), .VPWR(vdd), .VGND(vss), .VPB(vdd), .VNB(vss));
    sky130_fd_sc_hd__nand2_1 u2 (.A(g), .B(s), .Y(y), .VPWR(vdd), .VGND(vss), .VPB(vdd), .VNB(vss));
endmodule
