# ============================================================================
# images.mk    d_cosim images and the logic testbenches
# ============================================================================

BUILD_DIR ?= build
IVERILOG  ?= iverilog
PYTHON    ?= python3

IMAGE_SOURCES := rtl/nosdl_ctrl.sv benches/nosdl_stream.sv benches/nosdl_cosim.sv

# ----------------------------------------------------------------------------
# Images of the benches
# ----------------------------------------------------------------------------

COSIM_VVP  := $(BUILD_DIR)/rtl/nosdl_cosim.vvp
ENERGY_VVP := $(BUILD_DIR)/rtl/nosdl_energy.vvp
READ_VVP   := $(BUILD_DIR)/rtl/nosdl_read.vvp
ROWS_VVP   := $(BUILD_DIR)/rtl/nosdl_rows.vvp
MIXED_VVP  := $(BUILD_DIR)/rtl/nosdl_mixed.vvp
STREAM_VVP := $(BUILD_DIR)/rtl/nosdl_stream.vvp

BANK_PATTERN_VVP := $(BUILD_DIR)/rtl/nosdl_bank_pattern.vvp
BANK_ENERGY_VVP  := $(BUILD_DIR)/rtl/nosdl_bank_energy.vvp
BANK_READ_VVP    := $(BUILD_DIR)/rtl/nosdl_bank_read.vvp
BANK_STREAM_VVP  := $(BUILD_DIR)/rtl/nosdl_bank_stream.vvp

IMAGES     := $(COSIM_VVP) $(ENERGY_VVP) $(READ_VVP) $(ROWS_VVP) $(MIXED_VVP) \
              $(BANK_PATTERN_VVP) $(BANK_ENERGY_VVP) $(BANK_READ_VVP)

.PHONY: rtl logic streams

rtl: $(IMAGES)

# Each image's stream and player options. The read and row benches raise
# the request at the first edge after reset, one clock earlier than the rest.
$(COSIM_VVP):  benches/streams/checkerboard.txt
$(COSIM_VVP):  PLAYER_OPTIONS := -Pnosdl_cosim.REPORT=1
$(ENERGY_VVP): benches/streams/energy.txt
$(READ_VVP):   benches/streams/read.txt
$(READ_VVP):   PLAYER_OPTIONS := -Pnosdl_cosim.LATE_START=0
$(ROWS_VVP):   benches/streams/rows.txt
$(ROWS_VVP):   PLAYER_OPTIONS := -Pnosdl_cosim.LATE_START=0
$(MIXED_VVP):  benches/streams/mixed.txt
$(STREAM_VVP): $(BUILD_DIR)/stream/stream.txt

# The bank's images run the controller with AW = 6, over 64-word streams
BANK_IMAGES := $(BANK_PATTERN_VVP) $(BANK_ENERGY_VVP) $(BANK_READ_VVP) $(BANK_STREAM_VVP)
$(BANK_IMAGES): ADDRESS_WIDTH := 6
$(BANK_IMAGES): WORDS := 64
$(BANK_PATTERN_VVP): benches/streams/bank_pattern.txt
$(BANK_PATTERN_VVP): PLAYER_OPTIONS := -Pnosdl_cosim.REPORT=1
$(BANK_ENERGY_VVP): benches/streams/bank_energy.txt
$(BANK_READ_VVP):   benches/streams/bank_read.txt
$(BANK_READ_VVP):   PLAYER_OPTIONS := -Pnosdl_cosim.LATE_START=0
$(BANK_STREAM_VVP): $(BUILD_DIR)/stream/stream.txt

# The image holds the stream's absolute path and reads the file when d_cosim
# starts it. A plusarg in sim_args would reach Icarus too, but ngspice
# lowercases it and takes an = in it for a parameter.
ADDRESS_WIDTH ?= 4
WORDS         ?= 16

$(IMAGES) $(STREAM_VVP) $(BANK_STREAM_VVP): $(IMAGE_SOURCES) scripts/streams.py
	mkdir -p $(@D)
	accesses=$$($(PYTHON) scripts/streams.py --count $(filter %.txt,$^) --words $(WORDS)) && \
	$(IVERILOG) -g2012 -Wall -s nosdl_cosim -o $@ \
	    -Pnosdl_cosim.STREAM='"$(abspath $(filter %.txt,$^))"' \
	    -Pnosdl_cosim.AW=$(ADDRESS_WIDTH) \
	    -Pnosdl_cosim.ACCESSES=$$accesses $(PLAYER_OPTIONS) $(IMAGE_SOURCES)

# The streams are committed, so they are typed out again only on request
streams:
	$(PYTHON) scripts/streams.py

# ----------------------------------------------------------------------------
# Logic testbenches
# ----------------------------------------------------------------------------

LOGIC_BENCHES := $(BUILD_DIR)/logic/controller_bench.vvp \
                 $(BUILD_DIR)/logic/controller_reset.vvp \
                 $(BUILD_DIR)/logic/controller_bench64.vvp \
                 $(BUILD_DIR)/logic/controller_reset64.vvp

logic: $(LOGIC_BENCHES)

# The macro's controller (AW = 4) and the bank's (AW = 6)
$(BUILD_DIR)/logic/controller_%.vvp: rtl/nosdl_ctrl.sv benches/controller_%.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s controller_$* -o $@ $^

$(BUILD_DIR)/logic/controller_%64.vvp: rtl/nosdl_ctrl.sv benches/controller_%.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s controller_$* -Pcontroller_$*.AW=6 -o $@ $^
