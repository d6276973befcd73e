# Supplies of the two-npn cases

supply V3 3.3
supply V1 1.2
supply VSS 0
