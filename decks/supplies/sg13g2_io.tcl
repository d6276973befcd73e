# Supplies of the kit's IO pads (sg13g2_io)

# The pad ring's 3.3 V supply and the core's 1.2 V supply, with their grounds
supply iovdd 3.3
supply iovss 0
supply vdd 1.2
supply vss 0

# The core-side pins, which swing between vss and vdd
domain c2p vdd the core drives it from its own supply
domain c2p_en vdd the core drives it from its own supply
domain p2c vdd the pad cell's level shifter drives it to the core from vdd
