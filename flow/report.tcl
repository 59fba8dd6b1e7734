# Encoder flow figures
set results $::env(FLOW_RESULTS)
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Load the routed block at three corners
# Only slow and fast are timed. Typical gives the tree's latency for the
# converter at tt.
define_corners slow typical fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner typical $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
foreach corner {slow typical fast} {
    read_spef -corner $corner $results/6_final.spef
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Check the tree is there
set tree [get_cells -quiet clkbuf_*]
if { [llength $tree] == 0 } {
    error "report: the routed block has no clock buffers"
}
puts stderr "report: [llength $tree] clock buffers in the tree"
puts "clock_buffers = [llength $tree]"

# Print the worst slack at each timed corner
set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
}
puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f" $hold_worst]

# Count the router's violations
package require json
set metrics_file $::env(FLOW_LOGS)/5_2_route.json
set stream [open $metrics_file]
set metrics [json::json2dict [read $stream]]
close $stream
if { ![dict exists $metrics detailedroute__route__drc_errors] } {
    error "report: $metrics_file holds no count of routing violations"
}
puts "route_violations = [dict get $metrics detailedroute__route__drc_errors]"

# Measure the tree's latency to the capture flops
# The derates are taken off first, so the figures are the nominal insertion
# delay from the clk port that the converter's capture check adds to CLKD.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set capture_pins [get_pins captured*/D]
foreach corner {slow typical fast} {
    set early 1e9
    set late -1e9
    foreach delay {max min} {
        foreach end [find_timing_paths -path_delay $delay -corner $corner -to $capture_pins \
                         -group_path_count 100 -endpoint_path_count 1] {
            set latency [sta::PathEnd_target_clk_delay $end]
            set early [expr {min($early, $latency)}]
            set late [expr {max($late, $latency)}]
        }
    }
    if { $late < 0 } {
        error "report: no path reaches the capture flops at $corner"
    }
    puts [format "capture_latency_early_%s_ps = %.1f" $corner [expr {$early * 1e12}]]
    puts [format "capture_latency_late_%s_ps = %.1f" $corner [expr {$late * 1e12}]]
}

# Measure the load on CLKD at the clk pin
# This is the tree's root input and its route at typical, without derate,
# for the CLKD load of the co-simulation wrapper and the clock testbench.
set clk_load [[get_nets clk] capacitance [sta::find_scene typical] max]
puts [format "clk_load_typical_ff = %.2f" [expr {$clk_load * 1e15}]]
