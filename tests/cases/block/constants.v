// Block case: constant inputs and a constant output for the tie cells

module flank_block (
    input  wire [1:0] a,
    output wire [1:0] y,
    output wire       low
);

    NAND2_X1 u1 (.A(a[0]), .B(1'b1), .Y(y[0]));
    AOI21_X1 u2 (.A1(a[1]), .A2(1'b1), .B(1'b0), .Y(y[1]));

    assign low = 1'b0;

endmodule
