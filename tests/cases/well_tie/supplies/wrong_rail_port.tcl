# Supplies with VHI above the VDD of the NWell band

supply VHI 3.4
supply VDD 3.3
supply VSS 0
