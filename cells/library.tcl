# FLANK cell table

# Logic cells
cell INV_X1 -function {Y "!A"} -loads {0.001 0.01 0.03 0.08 0.2}

# Cells with no logic
cell TAP -kind tap
cell FILL -kind fill
