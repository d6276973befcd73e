# A tie cell whose function has lost its second operand, which it refuses
cell TIEHI -function {Y "1 &"}
