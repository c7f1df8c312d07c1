# ============================================================================
# figures.tcl    slack and routing figures of the routed controller
# ============================================================================

set platform $::env(PLATFORM_DIR)
set results  $::env(RESULTS_DIR)
set reports  $::env(REPORTS_DIR)

# ----------------------------------------------------------------------------
# Design at the slow and fast corners
# ----------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/5_route.odb

set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The detailed router leaves its last count of errors as markers
set markers [$block findMarkerCategory DRC]
if {$markers == "NULL"} {
    error "the routed database holds no DRC markers from the detailed router"
}
set drc_errors [$markers getMarkerCount]

check_antennas -report_file $reports/figures_antennas.log
set antenna_nets [ant::antenna_violation_count]

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] == "NULL"} {
        incr unrouted
    }
}

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The platform has one set of extraction rules. Slow takes them 11% up and
# fast 11% down, about as far as the max and min rules that sign-off uses
# for blocks on this kit.

define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $results/figures_max.spef
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $results/figures_min.spef

read_spef -corner slow $results/figures_max.spef
read_spef -corner fast $results/figures_min.spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# The SDC carries the 5% derates, early and late.

read_sdc $::env(NOSDL_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded > $reports/figures_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -format full_clock_expanded > $reports/figures_hold.rpt
check_setup -verbose > $reports/figures_check_setup.rpt

foreach corner {slow fast} {
    puts [format "%-4s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
puts "routing: $drc_errors DRC errors, $antenna_nets nets over the antenna rule, $unrouted nets unrouted"

set setup_slack [sta::worst_slack -max]
set hold_slack  [sta::worst_slack -min]

# No path at all gives an infinite slack
foreach slack [list $setup_slack $hold_slack] {
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no constrained path was timed"
    }
}

puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "route_violations = [expr {$drc_errors + $antenna_nets + $unrouted}]"
