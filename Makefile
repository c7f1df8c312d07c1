# ============================================================================
# Makefile    build, simulate and sign off the nosdl macro
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl sim crossings test pytest signoff pending clean

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

all: netlists rtl

netlists:
	$(PYTHON) scripts/column.py
	$(PYTHON) scripts/netlist.py

include rtl/rtl.mk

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
