# A tie cell with loads, which it refuses
cell TIEHI -function {Y "1"} -loads {0.001 0.01 0.03 0.08 0.2}
