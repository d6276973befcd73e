# Supplies with the ntap1 rail VLO below VDD and the outputs held to VLO

supply VDD 3.3
supply VLO 3.29
supply VSS 0
domain Y_2 VLO the output of INV_X1 in the first row is held to VLO in this case
domain Y_5 VLO the output of INV_X1 in the mirrored row is held to VLO in this case
