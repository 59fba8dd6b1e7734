# Rollcheck slice array

# Device sizes: type, total width, length and fingers, as in the schematics
array set size {
    pre.M1   {nmos 32   0.3  8}
    pre.M2   {nmos 32   0.3  8}
    pre.MT   {nmos 40   1.0  40}
    pre.MB1  {pmos 2    0.5  4}
    pre.MB2  {pmos 2    0.5  4}
    pre.MBD  {pmos 0.5  0.5  1}
    pre.MBN  {nmos 2    1.0  2}
    pre.R1   {rppd 0.5  6.7}
    pre.R2   {rppd 0.5  6.7}
    cmp.M1   {nmos 12   0.13 6}
    cmp.M2   {nmos 12   0.13 6}
    cmp.MT   {nmos 24   0.13 6}
    cmp.M3   {nmos 4    0.13 1}
    cmp.M4   {nmos 4    0.13 1}
    cmp.M5   {pmos 2    0.13 1}
    cmp.M6   {pmos 2    0.13 1}
    cmp.M7   {pmos 2    0.13 1}
    cmp.M8   {pmos 2    0.13 1}
    lat.MP1  {pmos 4    0.13 1}
    lat.MP2  {pmos 0.5  0.13 1}
    lat.MP3  {pmos 4    0.13 1}
    lat.MP4  {pmos 0.5  0.13 1}
    lat.MP5  {pmos 3    0.13 1}
    lat.MP6  {pmos 2    0.13 1}
    lat.MP7  {pmos 3    0.13 1}
    lat.MP8  {pmos 2    0.13 1}
    lat.MN1  {nmos 1    0.13 1}
    lat.MN2  {nmos 1    0.13 1}
    lat.MN3  {nmos 1    0.13 1}
    lat.MN4  {nmos 1    0.13 1}
    lat.MN5  {nmos 4    0.13 1}
    lat.MN6  {nmos 4    0.13 1}
    lat.MN7  {nmos 4    0.13 1}
    lat.MN8  {nmos 4    0.13 1}
    lad.R    {rppd 24   1.3}
    lad.C    {cmim 25   25   4}
}

# Magic's generator stops at 30 um, so each tap's 50 by 50 um cmim is drawn
# as four 25 by 25 um units in parallel, which LVS merges by area.

# Array floorplan
set slices 15
set feed_slice 8
# Keep the clock and input trunks apart with VSS between them, since the
# input is driven through 50 ohm and picks up every clock edge it couples.
set trunk_x {VIN 1.0 VSS 3.0 CLK 5.0 AVDD 7.0 VBN 9.0}
set trunk_width 1.0
set body_x 11.0
set device_gap 0.6
# Tracks stand 0.6 um apart, twice the least space, to halve their coupling
set track_pitch 0.9
set track_width 0.3

# Magic passes its own arguments, so the output folder comes from LAYOUT_OUT
set out [file normalize [file join [file dirname [info script]] .. build layout]]
if {[info exists env(LAYOUT_OUT)]} {
    set out [file normalize $env(LAYOUT_OUT)]
}
file mkdir $out
cd $out
puts "array: drawing into $out"

# Grid and paint helpers
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias are painted last, so that no wire painted later replaces them.
set pending_vias {}
proc via {layer x y {half 0.1}} {
    lappend ::pending_vias [list $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]
}

proc flush_vias {} {
    foreach one $::pending_vias {
        rect {*}$one
    }
    set ::pending_vias {}
}

proc label_on {layer x y name} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Size of a generated device, measured once on a probe copy
set dims {}
proc measure {kind params} {
    set key "$kind $params"
    if {![dict exists $::dims $key]} {
        box [um -500] [um -500] [um -500] [um -500]
        magic::gencell sg13g2::$kind probe_device {*}$params
        select cell probe_device
        set bbox [box values]
        delete
        select clear
        dict set ::dims $key [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
            [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    }
    return [dict get $::dims $key]
}

# Generate one device with its lower left at x, y and return its box
proc generate {name kind params x y} {
    lassign [measure $kind $params] width height
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$params
    select clear
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Channel tracks: each net of a channel gets a Metal3 track at a fixed height
set track_x {}
proc track_y {channel net} {
    return [dict get $::tracks $channel $net]
}

proc on_track {channel net x} {
    dict lappend ::track_x "$channel $net" $x
    via via2 $x [track_y $channel $net]
}

proc paint_tracks {} {
    dict for {key xs} $::track_x {
        lassign $key channel net
        set y [track_y $channel $net]
        set half [expr {$::track_width / 2}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $half}]
    }
    set ::track_x {}
}

# Drop a Metal4 line at x between the tracks of a net in several channels
proc jumper {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        lappend ys $y
        dict lappend ::track_x "$channel $net" $x
        via via3 $x $y
    }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Connect a trunk to the track of its net in a channel
proc to_trunk {net channel} {
    set x [dict get $::trunk_x $net]
    dict lappend ::track_x "$channel $net" $x
    via via3 $x [track_y $channel $net]
}

# Place a MOS device on a row and wire it to its channels.
# Terminals lists the net of each diffusion column from left to right.
# The diffusion bottoms of a row line up, which keeps the many source and
# drain stubs short, and the gates are contacted on top.
proc mos {name row terminals gate} {
    global size cursor row_bottom row_below row_above device_gap
    lassign $size($name) type width length fingers
    set finger [expr {double($width) / $fingers}]
    if {[llength $terminals] != $fingers + 1} {
        error "$name: [llength $terminals] terminals for $fingers fingers"
    }
    set params [list w $finger l $length nf $fingers topc 1 botc 0 conn_gates 1]

    # On fingers under 2 um the generator's full-length vias come within
    # 0.105 um of the gate strap on Metal2, so keep them to the lower 60%.
    if {$finger < 2.0} {
        lappend params viasrc -60 viadrn -60
    }
    set bottom $row_bottom($row)
    set top [expr {$bottom + $finger}]
    lassign [measure sg13_lv_$type $params] box_width height
    set x $cursor($row)
    set box [generate [string map {. _} $name] sg13_lv_$type $params $x [expr {$top + 0.37 - $height}]]
    set centre [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    set cursor($row) [expr {[lindex $box 2] + $device_gap}]
    set pitch [expr {$length + 0.38}]

    # source and drain columns down to their tracks
    for {set column 0} {$column <= $fingers} {incr column} {
        set net [lindex $terminals $column]
        set cx [expr {$centre + ($column - $fingers / 2.0) * $pitch}]
        set y [track_y $row_below($row) $net]
        rect metal2 [expr {$cx - 0.1}] [expr {$y - 0.15}] [expr {$cx + 0.1}] [expr {$bottom + 0.3}]
        on_track $row_below($row) $net $cx
    }

    # gate up to its track
    set gx [expr {$centre + (0.5 - $fingers / 2.0) * $pitch}]
    set y [track_y $row_above($row) $gate]
    rect metal2 [expr {$gx - 0.1}] [expr {$top + 0.2}] [expr {$gx + 0.1}] [expr {$y + 0.15}]
    on_track $row_above($row) $gate $gx
    return $box
}

# Diffusion columns of a device with sources at both ends
proc alternate {fingers source drain} {
    set nets {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend nets [expr {$column % 2 ? $drain : $source}]
    }
    return $nets
}

# Copy one size entry under a new name with fewer fingers
proc part {name from share} {
    global size
    lassign $size($from) type width length fingers
    set size($name) [list $type [expr {double($width) * $share / $fingers}] $length $share]
}

# Input pair in common centroid, ABBA halves between two dummies
proc centroid_pair {cell fingers source left_drain left_gate right_drain right_gate} {
    part $cell.M1a $cell.M1 $fingers
    part $cell.M1b $cell.M1 $fingers
    part $cell.M2a $cell.M2 $fingers
    part $cell.M2b $cell.M2 $fingers
    part $cell.DL $cell.M1 1
    part $cell.DR $cell.M1 1
    mos $cell.DL row2 {VSS VSS} VSS
    mos $cell.M1a row2 [alternate $fingers $source $left_drain] $left_gate
    mos $cell.M2a row2 [alternate $fingers $source $right_drain] $right_gate
    mos $cell.M2b row2 [alternate $fingers $source $right_drain] $right_gate
    mos $cell.M1b row2 [alternate $fingers $source $left_drain] $left_gate
    mos $cell.DR row2 {VSS VSS} VSS
}

# Draw the slice
load slice -silent
box 0 0 0 0

# Rows and channels, bottom to top
# Each channel holds the gate tracks of the row below it (part g) under the
# source and drain tracks of the row above it (part s), so stubs never cross.
# Tracks are listed upwards: nets with many stubs sit next to their row, and
# the comparator outputs never lie side by side.
set channel_nets {
    ch0 {{} {VBP TAIL VSS}}
    ch1 {{VBN} {TD T CMPP Q QB CMPN XTD VSS OUTP DIN XT OUTN DIP XQB TAIL TAILC XQ}}
    ch2 {{TAP Q VIN QB OUTP OUTN VSS CMPP CLK CMPN} {TD OUTN CMPN Q VBP T OUTP CMPP QB AVDD}}
    ch3 {{VBP CMPN CLK CMPP Q QB AVDD} {}}
}

# Tracks that several nets share, one net in each region of the slice
set shared {
    ch1s {TAIL TAILC XQ} ch1s {OUTN DIP XQB} ch1s {OUTP DIN XT} ch1s {CMPN XTD} ch1s {CMPP Q}
    ch2s {OUTN CMPN Q} ch2s {OUTP CMPP QB} ch2s {VBP T}
    ch2g {TAP Q} ch2g {VIN QB}
    ch3g {VBP CMPN}
}

set widest {row1 0 row2 0 row3 0}
foreach name [array names size] {
    lassign $size($name) type width length fingers
    if {$type ni {nmos pmos}} continue
    set row [expr {$name in {pre.MT pre.MBN} ? "row1" : ($type eq "pmos" ? "row3" : "row2")}]
    dict set widest $row [expr {max([dict get $widest $row], double($width) / $fingers)}]
}

# Lay out channels and rows upwards from the feed band
set y 2.6
set tracks {}
foreach item {ch0 row1 ch1 row2 ch2 row3 ch3} {
    if {[string match ch* $item]} {
        lassign [dict get $channel_nets $item] gate_nets drain_nets
        set y [expr {$y + 0.45}]
        foreach part [list $gate_nets $drain_nets] tag {g s} {
            set slots {}
            foreach net $part {
                set slot $net
                foreach {channel group} $shared {
                    if {$channel eq "$item$tag" && $net in $group} {
                        set slot $group
                    }
                }
                if {![dict exists $slots $slot]} {
                    dict set slots $slot $y
                    set y [expr {$y + $track_pitch}]
                }
                dict set tracks $item$tag $net [dict get $slots $slot]
            }
        }
        set y [expr {$y - $track_pitch + 0.45}]
    } else {
        set row_bottom($item) [expr {$y + 0.2}]
        set row_top($item) [expr {$row_bottom($item) + [dict get $widest $item]}]
        set y [expr {$row_top($item) + 0.37}]
    }
}
set slice_height [expr {$y + 1.8}]
array set row_below {row1 ch0s row2 ch1s row3 ch2s}
array set row_above {row1 ch1g row2 ch2g row3 ch3g}
foreach row {row1 row2 row3} {
    set cursor($row) $body_x
}
puts "array: slice rows at [array get row_top], height $slice_height"

# Row 1: preamp tail in two halves, and the clamp bias
part pre.MTa pre.MT 20
part pre.MTb pre.MT 20
mos pre.MTa row1 [alternate 20 VSS TAIL] VBN
mos pre.MTb row1 [alternate 20 VSS TAIL] VBN
mos pre.MBN row1 [alternate 2 VSS VBP] VBN

# Preamp loads at the left of rows 2 and 3
set load_x $body_x
foreach name {pre.R1 pre.R2} net {OUTN OUTP} {
    lassign $size($name) type width length
    set params [list w $width l $length bar 0 guard 0]
    lassign [measure rppd $params] box_width box_height
    set half_w [expr {$box_width / 2.0}]
    set half_h [expr {$box_height / 2.0}]
    set pad [expr {$length / 2.0 + 0.24}]
    set cx [expr {$load_x + $half_w}]
    set cy [expr {[track_y ch2s $net] + $pad}]
    generate [string map {. _} $name] rppd $params [expr {$cx - $half_w}] [expr {$cy - $half_h}]
    set y [track_y ch2s $net]
    rect metal2 [expr {$cx - 0.18}] [expr {$y - 0.25}] [expr {$cx + 0.18}] [expr {$y + 0.25}]
    on_track ch2s $net $cx
    set top [expr {$cy + $pad}]
    set y [track_y ch3g AVDD]
    rect metal2 [expr {$cx - 0.18}] [expr {$top - 0.1}] [expr {$cx + 0.18}] [expr {$y + 0.15}]
    on_track ch3g AVDD $cx
    set load_x [expr {$cx + $half_w + 1.0}]
    set load_right [expr {$cx + $half_w}]
}
foreach row {row2 row3} {
    set cursor($row) [expr {$load_right + 1.2}]
}

# Row 2: preamp pair in common centroid with dummies
centroid_pair pre 4 TAIL OUTN VIN OUTP TAP
set preamp_right $cursor(row2)

# Row 3: preamp clamp sources and their bias diode
mos pre.MB1 row3 [alternate 4 AVDD OUTN] VBP
mos pre.MB2 row3 [alternate 4 AVDD OUTP] VBP
mos pre.MBD row3 {AVDD VBP} VBP
set preamp_right [expr {max($preamp_right, $cursor(row3))}]

# Preamp jumpers between channels
jumper TAIL [expr {$preamp_right - 2.0}] {ch0s ch1s}
jumper OUTN [expr {$preamp_right - 1.2}] {ch1s ch2g ch2s}
jumper OUTP [expr {$preamp_right - 0.4}] {ch1s ch2g ch2s}
jumper VBP [expr {$preamp_right + 0.4}] {ch0s ch2s ch3g}

# Row 2: comparator pair in common centroid, tail and cross pair
foreach row {row2 row3} {
    set cursor($row) [expr {$preamp_right + 1.4}]
}
centroid_pair cmp 3 TAILC DIP OUTP DIN OUTN
mos cmp.MT row2 [alternate 6 VSS TAILC] CLK
mos cmp.M3 row2 {DIP CMPN} CMPP
mos cmp.M4 row2 {DIN CMPP} CMPN

# Row 3: comparator reset and cross-coupled PMOS
mos cmp.M7 row3 {AVDD CMPN} CLK
mos cmp.M5 row3 {AVDD CMPN} CMPP
mos cmp.M6 row3 {AVDD CMPP} CMPN
mos cmp.M8 row3 {AVDD CMPP} CLK
set comparator_right [expr {max($cursor(row2), $cursor(row3))}]
jumper CMPN [expr {$comparator_right + 0.0}] {ch1s ch2g ch2s ch3g}
jumper CMPP [expr {$comparator_right + 1.6}] {ch1s ch2g ch2s ch3g}

# SR latch, NMOS stacks and PMOS pull-ups
foreach row {row2 row3} {
    set cursor($row) [expr {$comparator_right + 2.4}]
}
# The devices driven by the comparator come first, next to it, so that its
# outputs carry as little wire as the latch allows.
mos lat.MN2 row2 {XQ VSS} CMPN
mos lat.MN4 row2 {XQB VSS} CMPP
mos lat.MN6 row2 {XT VSS} CMPN
mos lat.MN8 row2 {XTD VSS} CMPP
mos lat.MN1 row2 {Q XQ} QB
mos lat.MN3 row2 {QB XQB} Q
mos lat.MN5 row2 {T XT} QB
mos lat.MN7 row2 {TD XTD} Q
mos lat.MP1 row3 {AVDD Q} CMPN
mos lat.MP3 row3 {AVDD QB} CMPP
mos lat.MP5 row3 {AVDD T} CMPN
mos lat.MP7 row3 {AVDD TD} CMPP
mos lat.MP2 row3 {AVDD Q} QB
mos lat.MP4 row3 {AVDD QB} Q
mos lat.MP6 row3 {AVDD T} QB
mos lat.MP8 row3 {AVDD TD} Q
set latch_right [expr {max($cursor(row2), $cursor(row3))}]
jumper Q [expr {$latch_right + 0.0}] {ch1s ch2g ch2s ch3g}
jumper QB [expr {$latch_right + 1.2}] {ch1s ch2g ch2s ch3g}
jumper T [expr {$latch_right + 2.4}] {ch1s ch2s}
jumper TD [expr {$latch_right + 3.6}] {ch1s ch2s}
set slice_width [expr {max($latch_right + 4.8, $cursor(row1) + 0.5)}]

# Trunks through the slice, joined by abutment
foreach {net x} $trunk_x {
    set half [expr {$trunk_width / 2}]
    rect metal4 [expr {$x - $half}] 0 [expr {$x + $half}] $slice_height
}
to_trunk VIN ch2g
to_trunk CLK ch2g
to_trunk CLK ch3g
to_trunk VBN ch1g
to_trunk VSS ch0s
to_trunk VSS ch1s
to_trunk VSS ch2g
to_trunk AVDD ch2s
to_trunk AVDD ch3g

# Tap and output tracks run to the slice edges
dict lappend track_x "ch2g TAP" 0.25
dict lappend track_x "ch2s T" [expr {$slice_width - 0.25}]

# Substrate ties along the bottom, tied up to the VSS track of channel 0
# between the trunks, where no device column comes down
set tie_y1 0.9
set tie_y2 1.3
set tie_y [expr {($tie_y1 + $tie_y2) / 2.0}]
rect psubdiff 0.4 $tie_y1 [expr {$slice_width - 0.4}] $tie_y2
rect psubdiffcont 0.6 [expr {$tie_y1 + 0.12}] [expr {$slice_width - 0.6}] [expr {$tie_y2 - 0.12}]
rect metal1 0.5 [expr {$tie_y1 + 0.05}] [expr {$slice_width - 0.5}] [expr {$tie_y2 - 0.05}]
set vss_y [track_y ch0s VSS]
foreach x {2.0 4.0 6.0 8.0} {
    rect metal2 [expr {$x - 0.15}] [expr {$tie_y - 0.15}] [expr {$x + 0.15}] [expr {$vss_y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$tie_y - 0.15}] [expr {$x + 0.15}] [expr {$tie_y + 0.15}]
    via via1 $x $tie_y
    on_track ch0s VSS $x
}

# N-well over the PMOS row with its ties at the top, tied to AVDD
set well_x1 [expr {$load_right + 0.8}]
set well_x2 [expr {$latch_right - 0.4}]
set well_y1 [expr {$row_bottom(row3) - 0.6}]
set well_y2 [expr {$slice_height - 0.5}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
set tap_y [expr {$slice_height - 1.1}]
rect nsubdiff [expr {$well_x1 + 0.4}] [expr {$tap_y - 0.2}] [expr {$well_x2 - 0.4}] [expr {$tap_y + 0.2}]
rect nsubdiffcont [expr {$well_x1 + 0.6}] [expr {$tap_y - 0.08}] [expr {$well_x2 - 0.6}] [expr {$tap_y + 0.08}]
rect metal1 [expr {$well_x1 + 0.5}] [expr {$tap_y - 0.15}] [expr {$well_x2 - 0.5}] [expr {$tap_y + 0.15}]
set avdd_y [track_y ch3g AVDD]
for {set x [expr {$well_x1 + 1.0}]} {$x < $well_x2 - 0.8} {set x [expr {$x + 6.0}]} {
    rect metal2 [expr {$x - 0.15}] [expr {$avdd_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$tap_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
    via via1 $x $tap_y
    on_track ch3g AVDD $x
}

paint_tracks
flush_vias

# Slice ports, for the array's own labels
foreach {net channel} {TAP ch2g T ch2s} {
    set slice_port($net) [track_y $channel $net]
}
puts "array: slice is $slice_width by $slice_height um"

# Draw the array
load array -silent
box 0 0 0 0
set pitch [expr {ceil($slice_height * 2.0) / 2.0}]

# Slices on a fixed pitch, slice 1 at the bottom
for {set index 1} {$index <= $slices} {incr index} {
    set y0 [expr {($index - 1) * $pitch}]
    box [um 0] [um $y0] [um 0] [um $y0]
    getcell slice child 0 0
    identify slice$index
}

# Trunk stretches between slices, where the pitch leaves a gap
set gap [expr {$pitch - $slice_height}]
if {$gap > 0} {
    for {set index 1} {$index < $slices} {incr index} {
        set y [expr {($index - 1) * $pitch + $slice_height}]
        foreach {net x} $trunk_x {
            rect metal4 [expr {$x - $trunk_width / 2}] $y [expr {$x + $trunk_width / 2}] [expr {$y + $gap}]
        }
    }
}

# Ladder: 18 rppd units in one column, one unit at the foot of each slice
# pitch, a dummy at each end carrying the Kelvin sense lines
lassign $size(lad.R) type width length
set params [list w $width l $length bar 0 guard 0]
lassign [measure rppd $params] unit_w unit_h
set ladder_x2 -6.0
set ladder_x1 [expr {$ladder_x2 - $unit_w}]
set ladder_cx [expr {($ladder_x1 + $ladder_x2) / 2.0}]
set pad [expr {$length / 2.0 + 0.24}]
set unit_y {}
for {set unit 0} {$unit <= 17} {incr unit} {
    set cy [expr {($unit - 1) * $pitch + 0.9 + $pad}]
    generate ladder_r$unit rppd $params $ladder_x1 [expr {$cy - $unit_h / 2.0}]
    lappend unit_y $cy
}

# Straps between units: each junction is a tap, REFN or REFP
set strap_w [expr {$width - 1.0}]
for {set junction 0} {$junction <= 16} {incr junction} {
    set low [expr {[lindex $unit_y $junction] + $pad}]
    set high [expr {[lindex $unit_y [expr {$junction + 1}]] - $pad}]
    rect metal2 [expr {$ladder_cx - $strap_w / 2}] [expr {$low - 0.15}] \
        [expr {$ladder_cx + $strap_w / 2}] [expr {$high + 0.15}]
}

# Tap lines to the slices and the tap capacitor stacks
lassign $size(lad.C) type cap_w cap_l cap_count
set cap_pitch [expr {$cap_w + 2.0}]
# Start the capacitors right of the input trunk, so that their VSS plane
# adds nothing to the input's load
set cap_x0 [expr {[dict get $trunk_x VIN] + 1.5}]
for {set index 1} {$index <= $slices} {incr index} {
    set y0 [expr {($index - 1) * $pitch}]
    set y [expr {$y0 + $slice_port(TAP)}]
    set x1 [expr {$ladder_cx + $strap_w / 2 - 1.0}]
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    via via2 $x1 $y

    # stack to TopMetal1 beside the tap line
    set sx [expr {$ladder_cx}]
    set sy [expr {$y0 + $pitch / 2.0}]
    rect metal3 [expr {$sx - 1.0}] [expr {$sy - 1.0}] [expr {$sx + 1.0}] [expr {$sy + 1.0}]
    rect metal4 [expr {$sx - 1.0}] [expr {$sy - 1.0}] [expr {$sx + 1.0}] [expr {$sy + 1.0}]
    rect metal5 [expr {$sx - 1.0}] [expr {$sy - 1.0}] [expr {$sx + 1.0}] [expr {$sy + 1.0}]
    rect metal6 [expr {$sx - 1.5}] [expr {$sy - 1.5}] [expr {$sx + 1.5}] [expr {$sy + 1.5}]
    via via2 $sx $sy 0.5
    via via3 $sx $sy 0.5
    via via4 $sx $sy 0.5
    via via5 $sx $sy 0.41

    # capacitors of this tap in a row over the slice
    set cy [expr {$y0 + $pitch / 2.0}]
    for {set count 0} {$count < $cap_count} {incr count} {
        set cx [expr {$cap_x0 + $count * $cap_pitch}]
        generate cap${index}_$count cap_cmim [list w $cap_w l $cap_l] $cx [expr {$cy - $cap_l / 2.0 - 0.6}]
    }
    rect metal6 [expr {$sx - 1.5}] [expr {$cy - 2.5}] \
        [expr {$cap_x0 + ($cap_count - 1) * $cap_pitch + $cap_w / 2.0}] [expr {$cy + 2.5}]
}

# Bottom plates form one Metal5 plane on VSS
set plane_x2 [expr {$cap_x0 + $cap_count * $cap_pitch - 1.4}]
set plane_y1 0.0
set plane_y2 [expr {$slices * $pitch - $gap}]
rect metal5 [expr {$cap_x0 - 0.6}] $plane_y1 $plane_x2 $plane_y2
set x [dict get $trunk_x VSS]
for {set index 1} {$index <= $slices} {incr index} {
    set y [expr {($index - 1) * $pitch + 0.6}]
    via via4 $x $y 0.3
}

# Reference force and sense pins at the ladder ends
set refn_y [expr {[lindex $unit_y 0] + $pad + 1.0}]
set refp_y [expr {[lindex $unit_y 16] + $pad + 1.0}]
set refns_y [expr {[lindex $unit_y 0] - $pad}]
set refps_y [expr {[lindex $unit_y 17] + $pad}]
foreach {net y} [list REFN $refn_y REFP $refp_y] {
    rect metal3 [expr {$ladder_x1 - 4.0}] [expr {$y - 0.5}] [expr {$ladder_cx}] [expr {$y + 0.5}]
    via via2 [expr {$ladder_cx - 1.0}] $y 0.3
    label_on metal3 [expr {$ladder_x1 - 3.5}] $y $net
}
foreach {net y direction} [list REFNS $refns_y -1 REFPS $refps_y 1] {
    set y2 [expr {$y + $direction * 1.5}]
    rect metal2 [expr {$ladder_cx - 0.5}] [expr {$y - $direction * 0.15}] [expr {$ladder_cx + 0.5}] $y2
    label_on metal2 $ladder_cx [expr {$y2 - $direction * 0.4}] $net
}

# Input and clock fed at slice 8, on Metal3 under the trunks
set feed_y0 [expr {($feed_slice - 1) * $pitch}]
foreach {net y} [list VIN 0.3 CLKA 1.9] {
    set trunk [expr {$net eq "CLKA" ? "CLK" : $net}]
    set x [dict get $trunk_x $trunk]
    set yy [expr {$feed_y0 + $y}]
    rect metal3 [expr {$ladder_x1 - 4.0}] [expr {$yy - 0.2}] [expr {$x + 0.3}] [expr {$yy + 0.2}]
    via via3 $x $yy
    label_on metal3 [expr {$ladder_x1 - 3.5}] $yy $net
}

# Supply and bias pins at the top of their trunks
set top_y [expr {$slices * $pitch - $gap}]
foreach net {VBN VSS AVDD} {
    set x [dict get $trunk_x $net]
    set half [expr {$trunk_width / 2}]
    rect metal4 [expr {$x - $half}] [expr {$top_y - 1.0}] [expr {$x + $half}] $top_y
    label_on metal4 $x [expr {$top_y - 0.5}] $net
}

# Outputs at the right edge of each slice
for {set index 1} {$index <= $slices} {incr index} {
    set y [expr {($index - 1) * $pitch + $slice_port(T)}]
    rect metal3 [expr {$slice_width - 0.5}] [expr {$y - 0.15}] [expr {$slice_width + 1.0}] [expr {$y + 0.15}]
    label_on metal3 [expr {$slice_width + 0.7}] $y T$index
}

flush_vias
select top cell
puts "array: [llength [cellname list children array]] cells under the array, pitch $pitch um"

# Write the GDS
gds write array.gds
puts "array: wrote [file join $out array.gds]"
quit -noprompt
