# A cell whose four loads have no middle entry, which it refuses
cell AOI21_X1 -function {Y "!((A1 & A2) | B)"} -loads {0.001 0.01 0.08 0.2}
