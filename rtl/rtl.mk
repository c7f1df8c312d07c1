# ============================================================================
# rtl.mk    Icarus build of the d_cosim controller image
# ============================================================================

BUILD_DIR ?= build
IVERILOG  ?= iverilog

COSIM_VVP     := $(BUILD_DIR)/rtl/nosdl_cosim.vvp
COSIM_SOURCES := rtl/nosdl_ctrl.sv benches/nosdl_pattern.sv rtl/nosdl_cosim.sv

.PHONY: rtl

rtl: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ $(COSIM_SOURCES)
