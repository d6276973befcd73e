# Supplies with a domain line on the supply VCORE

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
domain VCORE VDD the core regulator output stays below VDD
