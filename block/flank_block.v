// FLANK routed block

module flank_block (
    input  wire [31:0] a,
    output wire [31:0] y
);

    wire [31:0] s1, s2, s3, s4, s5, s6, s7;

    // Take lane i of each stage from lane i ^ 2^k of the stage before
    //   Each stage is then a permutation of its inputs, and its wires cross
    //   up to half the block. Stage 5 also takes lane i ^ 17 into its even
    //   lanes, so output y[i] carries a[i ^ 24] for even i and
    //   a[i ^ 24] & a[i ^ 25] for odd i. The constant inputs are left for
    //   scripts/block.tcl to tie to TIEHI and TIELO.
    genvar i;
    generate
        for (i = 0; i < 32; i = i + 1) begin : lane

            // Stage 1: inverters, neighbour lanes
            //   Odd lanes invert with a NOR3 whose inputs share one net.
            if (i % 2 == 0) begin : even1
                INV_X1 u1 (.A(a[i ^ 1]), .Y(s1[i]));
            end else begin : odd1
                NOR3_X1 u1 (.A(a[i ^ 1]), .B(a[i ^ 1]), .C(a[i ^ 1]), .Y(s1[i]));
            end

            // Stage 2: buffers, lanes 2 apart
            BUF_X2 u2 (.A(s1[i ^ 2]), .Y(s2[i]));

            // Stage 3: inverters, lanes 4 apart
            //   Odd lanes invert with a NOR2 or an OAI21 whose inputs share one net.
            if (i % 2 == 0) begin : even3
                INV_X1 u3 (.A(s2[i ^ 4]), .Y(s3[i]));
            end else if (i % 4 == 1) begin : odd3a
                NOR2_X1 u3 (.A(s2[i ^ 4]), .B(s2[i ^ 4]), .Y(s3[i]));
            end else begin : odd3b
                OAI21_X1 u3 (.A1(s2[i ^ 4]), .A2(s2[i ^ 4]), .B(s2[i ^ 4]), .Y(s3[i]));
            end

            // Stage 4: large buffers, lanes 8 apart
            BUF_X3 u4 (.A(s3[i ^ 8]), .Y(s4[i]));

            // Stage 5: NAND gates, lanes 16 apart
            //   Even lanes join lanes i ^ 16 and i ^ 17. Odd lanes invert with
            //   a NAND4 whose inputs share one net.
            if (i % 2 == 0) begin : even5
                NAND2_X1 u5 (.A(s4[i ^ 16]), .B(s4[i ^ 17]), .Y(s5[i]));
            end else begin : odd5
                NAND4_X1 u5 (.A(s4[i ^ 16]), .B(s4[i ^ 16]), .C(s4[i ^ 16]), .D(s4[i ^ 16]), .Y(s5[i]));
            end

            // Stage 6: body-driven buffers, neighbour lanes
            BUFBD_X2 u6 (.A(s5[i ^ 1]), .Y(s6[i]));

            // Stage 7: AND-OR-inverters, lanes 2 apart
            //   Even lanes hold A2 at 1 and B at 0, so their AOI21 inverts A1.
            //   Odd lanes invert with an AOI22 whose inputs share one net.
            if (i % 2 == 0) begin : even7
                AOI21_X1 u7 (.A1(s6[i ^ 2]), .A2(1'b1), .B(1'b0), .Y(s7[i]));
            end else begin : odd7
                AOI22_X1 u7 (.A1(s6[i ^ 2]), .A2(s6[i ^ 2]), .B1(s6[i ^ 2]), .B2(s6[i ^ 2]), .Y(s7[i]));
            end

            // Stage 8: buffers to the outputs, lanes 4 apart
            BUF_X2 u8 (.A(s7[i ^ 4]), .Y(y[i]));

        end
    endgenerate

endmodule
