# Supplies with two domain lines for P

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
domain P VCORE the level shifter ahead of P swings only to VCORE
domain P VDD P is driven from the VDD pad ring
