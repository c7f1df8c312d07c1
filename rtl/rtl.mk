# ============================================================================
# rtl.mk    Icarus builds of the d_cosim controller images
# ============================================================================

BUILD_DIR ?= build
IVERILOG  ?= iverilog

# One image a pattern source, around the same controller and wrapper
COSIM_VVP        := $(BUILD_DIR)/rtl/nosdl_cosim.vvp
ENERGY_VVP       := $(BUILD_DIR)/rtl/nosdl_energy.vvp
READ_VVP         := $(BUILD_DIR)/rtl/nosdl_read.vvp
ROWS_VVP         := $(BUILD_DIR)/rtl/nosdl_rows.vvp
CONTROL_SOURCES  := rtl/nosdl_ctrl.sv rtl/nosdl_cosim.sv

.PHONY: rtl

rtl: $(COSIM_VVP) $(ENERGY_VVP) $(READ_VVP) $(ROWS_VVP)

$(COSIM_VVP): $(CONTROL_SOURCES) benches/nosdl_pattern.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $^

$(ENERGY_VVP): $(CONTROL_SOURCES) benches/nosdl_energy.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $^

$(READ_VVP): $(CONTROL_SOURCES) benches/nosdl_read.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $^

$(ROWS_VVP): $(CONTROL_SOURCES) benches/nosdl_rows.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $^
