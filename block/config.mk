# FLANK routed block

export DESIGN_NAME = flank_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(FLANK_ROOT)/build/platform

# Netlist elaborated from block/flank_block.v by scripts/block.tcl
#   The RTL instantiates row cells only, so elaboration is its whole synthesis.
export SYNTH_NETLIST_FILES = $(FLANK_ROOT)/build/block/flank_block.v
export SDC_FILE = $(FLANK_ROOT)/block/flank_block.sdc

# Floorplan of 18 rows
#   The core starts and ends on multiples of 3.36 um, which are whole numbers
#   of sites and of Metal1 tracks, so every track lies over the cells' pins.
export DIE_AREA = 0 0 161.28 161.28
export CORE_AREA = 20.16 20.16 141.12 141.12

# Placement that keeps the cells of the RTL
#   Timing-driven placement and port buffering would remove or add buffers,
#   and the block must hold the row cells as instantiated.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.70

# Metal fill and the final GDS
export USE_FILL = 1
