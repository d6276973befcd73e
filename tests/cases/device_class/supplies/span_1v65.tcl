# Supplies 1.65 V apart, at the limit

supply VDD 1.65
supply VSS 0
