// An assign the reader does not follow
module garbled (input a, input s, output y);
    wire g;
    cvg_inv_f_1 u1 (.A(a), .S(s), .Y(g));
    assign y = g;
endmodule
