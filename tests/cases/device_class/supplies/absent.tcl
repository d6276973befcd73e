# Supplies with an I/O rail that the layout does not label

supply VDD 3.3
supply VCORE 1.2
supply VIO 2.5
supply VSS 0
