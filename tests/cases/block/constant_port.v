// Block case: an output left on x, which no tie cell drives

module flank_block (
    input  wire a,
    output wire y,
    output wire spare
);

    INV_X1 u1 (.A(a), .Y(y));

    assign spare = 1'bx;

endmodule
