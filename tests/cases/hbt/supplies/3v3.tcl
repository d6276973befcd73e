# BiNMOS case supplies at 3.3 V

supply VDD 3.3
supply VSS 0
