# Supplies with the ntap1 rail VLO 10 mV below VDD

supply VDD 3.3
supply VLO 3.29
supply VSS 0
