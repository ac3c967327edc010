// A module without instances
module empty (input a, output y);
endmodule
