// Block case: an input left on z, which no tie cell drives

module flank_block (
    input  wire a,
    output wire y
);

    AOI21_X1 u1 (.A1(a), .A2(1'b1), .B(1'bz), .Y(y));

endmodule
