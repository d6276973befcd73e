# FLANK library build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

# Cells
CELLS := INV_X1 BUF_X2 BUF_X3 BUFBD_X2 NAND2_X1 AOI21_X1 NOR2_X1 NOR3_X1 NAND4_X1 OAI21_X1 AOI22_X1 TIEHI TIELO TAP FILL

# Views
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
SITE_LEF := build/lef/flank_hv_site.lef
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
LIBS := build/lib/flank_hv_tt_3p30V_25C.lib build/lib/flank_hv_ss_3p00V_125C.lib build/lib/flank_hv_ff_3p60V_m40C.lib
TYPICAL_LIB := build/lib/flank_hv_tt_3p30V_25C.lib
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
DIST := build/dist/flank_hv/gds/flank_hv.gds
BLOCK_RESULTS := build/block/results/ihp-sg13g2/flank_block/base
BLOCK := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds

.PHONY: all gds lef extract lib verilog block dist pictures mag lef-commit lib-commit verilog-commit test unit-tests signoff arrays decks kit-findings study plots clean
.SECONDEXPANSION:

all: gds lef lib verilog dist block

gds: $(GDS)

lef: $(GDS) $(SITE_LEF)

extract: $(EXTRACTED)

lib: $(LIBS)

verilog: $(VERILOG)

block: $(BLOCK)

# GDS and LEF of one cell, both written by one Magic run
build/gds/%.gds: cells/$$*/$$*.mag scripts/build.tcl decks/template.tcl
	FLANK_CELL=$* $(MAGIC) scripts/build.tcl

$(SITE_LEF): scripts/build.tcl decks/template.tcl
	FLANK_CELL=site $(MAGIC) scripts/build.tcl

# Extracted netlists of every cell, from one signoff extract run
$(EXTRACTED) &: $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag cells/$(cell)/$(cell).spice) signoff/flank.toml
	signoff extract signoff/flank.toml $(CELLS)

# Liberty at every corner, characterised on the extracted netlists
$(LIBS) &: $(EXTRACTED) $(GDS) scripts/characterize.tcl cells/library.tcl signoff/flank.toml
	scripts/stage.sh characterize $(TCLSH) scripts/characterize.tcl

# Verilog models from the typical Liberty
$(VERILOG) &: $(TYPICAL_LIB) scripts/verilog.tcl scripts/liberty.tcl
	$(TCLSH) scripts/verilog.tcl $(TYPICAL_LIB) build/verilog

# Routed block: the platform from the release folder, the netlist, then OpenROAD-flow-scripts
$(BLOCK) &: $(DIST) $(wildcard block/*.v block/*.sdc block/*.mk) scripts/block.tcl scripts/platform.tcl \
		cells/library.tcl
	scripts/stage.sh block $(TCLSH) scripts/block.tcl all

# Release folder: one GDS, the LEF, the Liberty, one Verilog and one CDL file and the platform files,
# laid out as the kit's libraries
$(DIST): $(GDS) $(SITE_LEF) $(LIBS) $(VERILOG) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) \
		$(wildcard block/platform/*) decks/template.tcl scripts/dist.tcl scripts/cdl.tcl scripts/platform.tcl \
		scripts/cells_doc.tcl scripts/liberty.tcl
	scripts/stage.sh dist $(TCLSH) scripts/dist.tcl build/dist/flank_hv $(CELLS)

dist: $(DIST)

# Pictures of every cell and of the routed block, into the release folder
pictures: $(DIST) $(BLOCK)
	$(PYTHON_EXE) scripts/pictures.py --cells $(DIST) build/platform/sg13g2.lyp build/dist/flank_hv/doc 600
	$(PYTHON_EXE) scripts/pictures.py $(BLOCK_RESULTS)/6_final.gds build/platform/sg13g2.lyp \
		build/dist/flank_hv/doc/flank_block.png

# Redraw the committed layouts from their generators
mag:
	@for script in $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl); do \
	  echo "make: drawing $$script"; \
	  FLANK_SCRIPT=$$script $(MAGIC) scripts/magic_run.tcl > /dev/null || exit 1; \
	done

# Copy the built LEF views into lef/ for committing
lef-commit: lef
	cp build/lef/*.lef lef/

# Copy the built Liberty and Verilog into lib/ and verilog/ for committing
lib-commit: lib
	cp $(LIBS) lib/

verilog-commit: verilog
	cp $(VERILOG) verilog/

# Kit DRC of every row cell in an array of three rows
arrays: gds
	bash tests/row_array_drc.sh TAP FILL $(CELLS)

# Well-tie, device-class and template decks on the row cells, their abutment arrays and the routed block
decks: $(GDS) $(BLOCK)
	bash scripts/decks.sh TAP INV_X1 $(CELLS)

unit-tests: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/flank.toml

# The decks on the kit's sg13g2_stdcell and sg13g2_io, counted in doc/kit_findings.rst
kit-findings:
	$(TCLSH) scripts/kit_findings.tcl

# BUFBD_X2 DC operating points, the study's checks against a second calculation, the SOA count and its plot
study: $(EXTRACTED) build/gds/BUFBD_X2.gds
	$(TCLSH) study/bufbd_dc.tcl
	$(TCLSH) study/checks.tcl
	$(TCLSH) study/soa.tcl
	$(TCLSH) study/plots.tcl

# Rising outputs of the three buffers at 3 pF
plots: $(EXTRACTED)
	$(TCLSH) study/plots.tcl

# Unit tests, the row array, the decks, the study, the kit findings against their page, then signoff exactly once
#   The abutment check's items, with the count of junctions that it laid, go into the log.
test: all
	scripts/stage.sh unit-tests $(TCLSH) tests/run.tcl
	scripts/stage.sh arrays bash tests/row_array_drc.sh TAP FILL $(CELLS)
	scripts/stage.sh decks bash scripts/decks.sh TAP INV_X1 $(CELLS)
	scripts/stage.sh study $(MAKE) --no-print-directory study
	scripts/stage.sh kit-findings $(TCLSH) scripts/kit_findings.tcl -check
	scripts/stage.sh signoff signoff run signoff/flank.toml
	$(TCLSH) scripts/abutment_items.tcl build/signoff/flank/report.json

clean:
	rm -rf build
