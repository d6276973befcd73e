# Supplies that name VDD twice

supply VDD 3.3
supply VSS 0
supply VDD 3.6
