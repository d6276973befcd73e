# A cell with inputs and no loads, which it refuses
cell NAND2_X1 -function {Y "!(A & B)"}
