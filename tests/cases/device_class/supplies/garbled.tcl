# Supplies with a unit after a voltage

supply VDD 3.3
supply VCORE 1.2 V
supply VSS 0
