# BiNMOS case supplies at 1.45 V

supply VDD 1.45
supply VSS 0
