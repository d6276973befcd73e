# Supplies 1.65 V apart that subtract to just over 1.65

supply VDD 4.95
supply VSS 3.3
