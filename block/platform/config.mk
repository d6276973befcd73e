# FLANK thick-oxide row platform

export PROCESS = ihp-sg13g2

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/flank_hv.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/flank_hv_tt_3p30V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# Physical cells
export TAP_CELL_NAME = TAP
export FILL_CELLS = FILL
export DONT_USE_CELLS = TAP FILL
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Tie cells
export TIEHI_CELL_AND_PORT = TIEHI Y
export TIELO_CELL_AND_PORT = TIELO Y

# Floorplan
export PLACE_SITE = FlankHvSite
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Placement
export PLACE_DENSITY ?= 0.60

# Routing
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# KLayout technology, metal fill and extraction rules of the kit's platform
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# Supplies
export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
