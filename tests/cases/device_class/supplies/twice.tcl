# Supplies that name VCORE twice

supply VDD 3.3
supply VCORE 1.2
supply VCORE 1.5
supply VSS 0
