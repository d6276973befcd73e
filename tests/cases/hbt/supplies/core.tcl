# Supplies with a 1.2 V core

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
