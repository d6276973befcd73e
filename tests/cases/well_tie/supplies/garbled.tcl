# Supplies with a garbled line

supply VDD 3.3
supply VSS zero
