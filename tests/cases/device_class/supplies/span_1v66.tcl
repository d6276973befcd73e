# Supplies 1.66 V apart, just past the limit

supply VDD 1.66
supply VSS 0
