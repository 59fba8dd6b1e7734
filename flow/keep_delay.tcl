# Encoder hold delay
# Keep the kit delay cell of the mode path into the gated registers, which
# the flow's buffer removal would otherwise take out before placement.
set delays [get_cells -hierarchical *kit_delay*]
if { [llength $delays] != 1 } {
    error "keep_delay: expected one hold delay cell, found [llength $delays]"
}
set_dont_touch $delays
puts "keep_delay: [get_full_name $delays] kept"
