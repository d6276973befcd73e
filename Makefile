# FLANK library build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

# Cells
CELLS := INV_X1 TAP FILL

# Views
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
SITE_LEF := build/lef/flank_hv_site.lef

.PHONY: all gds lef mag lef-commit test unit-tests signoff floorplan clean
.SECONDEXPANSION:

all: gds lef

gds: $(GDS)

lef: $(GDS) $(SITE_LEF)

# GDS and LEF of one cell, both written by one Magic run
build/gds/%.gds: cells/$$*/$$*.mag scripts/build.tcl decks/template.tcl
	FLANK_CELL=$* $(MAGIC) scripts/build.tcl

$(SITE_LEF): scripts/build.tcl decks/template.tcl
	FLANK_CELL=site $(MAGIC) scripts/build.tcl

# Redraw the committed layouts from their generators
mag:
	@for script in $(foreach cell,$(CELLS),cells/$(cell)/$(cell).tcl) tests/cases/BUFBD_FLOORPLAN.tcl; do \
	  echo "make: drawing $$script"; \
	  FLANK_SCRIPT=$$script $(MAGIC) scripts/magic_run.tcl > /dev/null || exit 1; \
	done

# Copy the built LEF views into lef/ for committing
lef-commit: lef
	cp build/lef/*.lef lef/

# Kit DRC of the BUFBD_X2 output-stage floorplan
floorplan: all
	bash tests/floorplan_drc.sh

unit-tests: all
	$(TCLSH) tests/run.tcl

signoff: all
	signoff run signoff/flank.toml

# Unit tests, the floorplan, then signoff exactly once
test: all
	scripts/stage.sh unit-tests $(TCLSH) tests/run.tcl
	scripts/stage.sh floorplan bash tests/floorplan_drc.sh
	scripts/stage.sh signoff signoff run signoff/flank.toml

clean:
	rm -rf build
