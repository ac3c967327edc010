// Kit cells only
module ungated (input a, input b, output y);
    sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(y));
endmodule
