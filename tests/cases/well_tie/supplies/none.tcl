# Supplies file that names no supply

