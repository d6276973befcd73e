# Supplies with a band tied to VDD and to VLO, VDD named first

supply VDD 3.3
supply VLO 3.29
supply VSS 0
