# FLANK supplies

# The rated 3.3 V of the sg13_hv devices, never the ff corner's 3.6 V
supply VDD 3.3
supply VSS 0
