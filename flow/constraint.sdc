# ============================================================================
# constraint.sdc    timing constraints of the access controller
# ============================================================================

current_design nosdl_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# Both edges are used. WSEN rises from a falling-edge register in the middle
# of write P0, so the paths into that register have half a period.

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max 1.0 $inputs
set_input_delay  -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
