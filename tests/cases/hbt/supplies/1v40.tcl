# BiNMOS case supplies at 1.40 V

supply VDD 1.40
supply VSS 0
