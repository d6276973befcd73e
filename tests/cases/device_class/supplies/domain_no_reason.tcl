# Supplies with a domain line that gives no reason

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
domain P VCORE
