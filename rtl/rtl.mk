# ============================================================================
# rtl.mk    Icarus builds of the controller images and logic benches
# ============================================================================

BUILD_DIR ?= build
IVERILOG  ?= iverilog

# One image a pattern source, around the same controller and wrapper
COSIM_VVP        := $(BUILD_DIR)/rtl/nosdl_cosim.vvp
ENERGY_VVP       := $(BUILD_DIR)/rtl/nosdl_energy.vvp
READ_VVP         := $(BUILD_DIR)/rtl/nosdl_read.vvp
ROWS_VVP         := $(BUILD_DIR)/rtl/nosdl_rows.vvp
CONTROL_SOURCES  := rtl/nosdl_ctrl.sv rtl/nosdl_cosim.sv

IMAGES           := $(COSIM_VVP) $(ENERGY_VVP) $(READ_VVP) $(ROWS_VVP)

.PHONY: rtl logic

rtl: $(IMAGES)

# Each image's own access list, beside the sources that all images share
$(COSIM_VVP):  benches/nosdl_pattern.sv
$(ENERGY_VVP): benches/nosdl_energy.sv
$(READ_VVP):   benches/nosdl_read.sv
$(ROWS_VVP):   benches/nosdl_rows.sv

$(IMAGES): $(CONTROL_SOURCES) benches/nosdl_sequence.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Logic benches
# ----------------------------------------------------------------------------

LOGIC_BENCHES    := $(BUILD_DIR)/logic/controller_bench.vvp \
                    $(BUILD_DIR)/logic/controller_reset.vvp

logic: $(LOGIC_BENCHES)

$(BUILD_DIR)/logic/controller_%.vvp: rtl/nosdl_ctrl.sv benches/controller_%.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s controller_$* -o $@ $^
