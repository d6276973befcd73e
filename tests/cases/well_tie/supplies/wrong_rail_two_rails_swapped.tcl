# Supplies with a band tied to VDD and to VLO, VLO named first

supply VLO 3.29
supply VDD 3.3
supply VSS 0
