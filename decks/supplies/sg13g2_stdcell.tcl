# Supplies of the kit's standard cells (sg13g2_stdcell)

# The core supply of the thin-oxide cells, 1.2 V, and its ground
supply VDD 1.2
supply VSS 0
