# Four supplies at unequal steps

supply V0 0
supply V1 0.5
supply V2 1.2
supply V3 3.0
