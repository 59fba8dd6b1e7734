# Encoder clock tree leaves
# The stock tree builder gives every buffer the root cell. A leaf of the CLKD
# tree drives at most 8 flop clocks and its short route, which sg13g2_buf_2
# does within the capture window, and the root then sees the smaller leaf
# inputs.
set leaf_nets *_leaf_*
set leaf_cell sg13g2_buf_2
set gate_cell sg13g2_lgcp_1

# Find the buffers behind the clock gates
# Each gate drives at most a dozen flop clocks, so the gate's own output
# drives them, and the builder's buffers there would only switch on every
# test-mode edge.
set gated {}
set nets {}
foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] == $gate_cell } {
        lappend nets [[$inst findITerm GCLK] getNet]
    }
}
if { [llength $nets] == 0 } {
    error "cts_leaves: the encoder has no clock gate"
}
while { [llength $nets] > 0 } {
    set nets [lassign $nets net]
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        if { [string match clkbuf_* [$inst getName]] && [$iterm isInputSignal] } {
            lappend gated [$inst getName]
            lappend nets [[$inst findITerm X] getNet]
        }
    }
}

# Take the gated trees out
if { [llength $gated] > 0 } {
    remove_buffers {*}$gated
}
puts "cts_leaves: [llength $gated] buffers removed behind the clock gates"

# Resize every buffer that drives a leaf net
set resized 0
foreach inst [[ord::get_db_block] getInsts] {
    if { ![string match clkbuf_* [$inst getName]] } {
        continue
    }
    foreach iterm [$inst getITerms] {
        if { [$iterm isOutputSignal] && [$iterm getNet] != "NULL"
             && [string match $leaf_nets [[$iterm getNet] getName]] } {
            replace_cell [$inst getName] $leaf_cell
            incr resized
        }
    }
}
if { $resized == 0 } {
    error "cts_leaves: the tree has no leaf buffers"
}
puts "cts_leaves: $resized leaf buffers resized to $leaf_cell"

# Repair setup and hold again
# The stock step repaired the tree before this script runs, and the smaller
# leaves move every clock pin.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
