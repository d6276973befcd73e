# FLANK cell table

# Logic cells
cell INV_X1 -function {Y "!A"} -loads {0.001 0.01 0.03 0.08 0.2}
cell BUF_X2 -function {Y "A"} -loads {0.002 0.02 0.06 0.16 0.4}
cell BUF_X3 -function {Y "A"} -loads {0.003 0.03 0.09 0.24 0.6}
cell BUFBD_X2 -function {Y "A"} -loads {0.002 0.02 0.06 0.16 0.4}
cell NAND2_X1 -function {Y "!(A & B)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell AOI21_X1 -function {Y "!((A1 & A2) | B)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell NOR2_X1 -function {Y "!(A | B)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell NOR3_X1 -function {Y "!(A | B | C)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell NAND4_X1 -function {Y "!(A & B & C & D)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell OAI21_X1 -function {Y "!((A1 | A2) & B)"} -loads {0.001 0.01 0.03 0.08 0.2}
cell AOI22_X1 -function {Y "!((A1 & A2) | (B1 & B2))"} -loads {0.001 0.01 0.03 0.08 0.2}

# Tie cells, whose output is constant
cell TIEHI -function {Y "1"}
cell TIELO -function {Y "0"}

# Cells with no logic
cell TAP -kind tap
cell FILL -kind fill
