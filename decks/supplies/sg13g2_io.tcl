# Supplies of the kit's IO pads (sg13g2_io)

# The voltage_map of the library's typical Liberty, sg13g2_io_typ_1p2V_3p3V_25C:
# iovdd 3.3 V, vdd 1.2 V, iovss and vss 0 V
supply iovdd 3.3
supply iovss 0
supply vdd 1.2
supply vss 0

# The core-side pins, each with related_power_pin vdd in that Liberty
domain c2p vdd Liberty sg13g2_io_typ_1p2V_3p3V_25C, pin c2p of every pad cell that has it: related_power_pin : vdd
domain c2p_en vdd Liberty sg13g2_io_typ_1p2V_3p3V_25C, pin c2p_en of every pad cell that has it: related_power_pin : vdd
domain p2c vdd Liberty sg13g2_io_typ_1p2V_3p3V_25C, pin p2c of every pad cell that has it: related_power_pin : vdd
