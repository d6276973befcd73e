# Supplies with the ntap1 rail VLO equal to VDD

supply VDD 3.3
supply VLO 3.3
supply VSS 0
