# ============================================================================
# Makefile    build, simulate and sign off the nosdl macro
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout sim crossings test pytest signoff pending clean

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

all: netlists rtl layout

netlists:
	$(PYTHON) scripts/column.py
	$(PYTHON) scripts/netlist.py

include benches/images.mk

# The kit's PCells run one at a time in KLayout's batch mode
layout: build/layout/nosdl_column.gds

build/layout/nosdl_column.gds: layout/column.py cells/nosdl_cell.spice cells/nosdl_precharge.spice \
		cells/nosdl_sense.spice cells/nosdl_wdrv.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/column.py

# ----------------------------------------------------------------------------
# Design loop
# ----------------------------------------------------------------------------

sim: all
	$(SIGNOFF) sim signoff/nosdl.toml macro_pattern --corner typical --samples 0

# Each block's shortest bench at the crossed corners, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
