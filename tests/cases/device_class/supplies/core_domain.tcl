# Supplies with a 1.2 V core and P held to it

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
domain P VCORE the level shifter ahead of P swings only to VCORE
