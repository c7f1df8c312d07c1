# ============================================================================
# Makefile    build, simulate and sign off the nosdl macro
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl logic layout sim flow crossings plots test pytest signoff pending clean

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

all: netlists rtl logic layout

netlists:
	$(PYTHON) scripts/column.py
	$(PYTHON) scripts/netlist.py

include rtl/rtl.mk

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

# The controller through OpenROAD, as its sign-off bench runs it
flow:
	scripts/controller_flow.sh

# Each block's shortest bench at the crossed corners, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The margin plots read a whole sign-off run of signoff/nosdl.toml, which make
# test leaves in build/signoff/nosdl. The read waveform comes from a run of
# its own, made here when it is missing. Needs matplotlib, which CI does not
# install.
SIGNOFF_RUN    ?= build/signoff/nosdl
SIGNOFF_LABEL  ?= signoff run in $(SIGNOFF_RUN)
WAVEFORM_RUN   ?= build/signoff/ds_read
WAVEFORM_LABEL ?= signoff sim in $(WAVEFORM_RUN)
LAYOUT_LABEL   ?= build/layout/nosdl_column.gds from make
WAVEFORM_DATA  := $(WAVEFORM_RUN)/spec/read_waveform/typical/read_waveform.dat

plots: all $(WAVEFORM_DATA)
	$(PYTHON) scripts/plots.py --signoff $(SIGNOFF_RUN) --signoff-label "$(SIGNOFF_LABEL)" \
	    --waveform $(WAVEFORM_RUN) --waveform-label "$(WAVEFORM_LABEL)" \
	    --layout build/layout/nosdl_column.gds --layout-label "$(LAYOUT_LABEL)"

$(WAVEFORM_DATA): benches/read_waveform.sp doc/plots.toml | all
	$(SIGNOFF) sim doc/plots.toml read_waveform --corner typical --samples 0 --out $(WAVEFORM_RUN)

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
