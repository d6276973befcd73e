# Supplies with P held to a rail that is not a supply

supply VDD 3.3
supply VCORE 1.2
supply VSS 0
domain P VIO the level shifter ahead of P swings only to VIO
