// Block case: an input left on x, which no tie cell drives

module flank_block (
    input  wire a,
    output wire y
);

    NAND2_X1 u1 (.A(a), .B(1'bx), .Y(y));

endmodule
