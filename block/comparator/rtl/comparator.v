// 8-bit magnitude comparator
module comparator (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire       gt,
    output wire       eq
);

    assign gt = a > b;
    assign eq = a == b;

endmodule
