# Folded-cascode amplifier layout

package require json
source [file join [file dirname [info script]] draw.tcl]

namespace eval ota {}

# Layout choices

# Space device boxes in a row
set ota::device_gap(nfet_01v8) 0.6
set ota::device_gap(pfet_01v8) 0.5
set ota::pair_gap 0.6

# Size the taps and the outer columns
set ota::tap_width 0.8
set ota::tap_clearance 0.5
set ota::strap_offset 0.3
set ota::lane_offset 2.0

# Rows

# Share fingers among sub-rows of the given widths, one at a time to the narrowest
# Every sub-row keeps at least one finger, which the widths already include.
proc ota::share {fingers widths finger_width} {
    set counts [lrepeat [llength $widths] 1]
    for {set left [expr {$fingers - [llength $widths]}]} {$left > 0} {incr left -1} {
        set narrowest 0
        for {set k 1} {$k < [llength $widths]} {incr k} {
            if {[lindex $widths $k] < [lindex $widths $narrowest] - 0.001} {
                set narrowest $k
            }
        }
        lset counts $narrowest [expr {[lindex $counts $narrowest] + 1}]
        lset widths $narrowest [expr {[lindex $widths $narrowest] + $finger_width}]
    }
    return [list $counts $widths]
}

# Share a left and right device's fingers among sub-rows, the first also holding devices of the given width
proc ota::fold {fingers count extra model l gap} {
    set one [draw::box_width $model $l 1]
    set finger_width [expr {2 * ([draw::box_width $model $l 2] - $one)}]
    set starts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [expr {2 * $one + $gap + ($k == 0 ? $extra : 0)}]
    }
    return [share $fingers $starts $finger_width]
}

# Sizes

# Remove the last GDS first, since Magic exits with 0 even when this script fails
file delete build/gds/ota.gds

puts "ota: reading sizes/ota.json"
set sizes [draw::read_sizes sizes/ota.json]

# Open the top cell, in um
load ota
units microns

# Devices

puts "ota: drawing devices"

# Draw the bias devices of the tail row, gates at the bottom
foreach {name device mirrored} {
    bias_sink_p bias_sink_p 0
    bias_diode bias_diode 0
    bias_sink_c bias_sink_c 1
} {
    set size [draw::size $sizes $device]
    draw::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] bottom $mirrored
}

# Split each input device in two for an ABBA row between dummies
set plus [draw::size $sizes input_plus]
set minus [draw::size $sizes input_minus]
set half [expr {[dict get $plus fingers] / 2}]
foreach {name size fingers} [list \
    input_plus_a $plus $half \
    input_minus_a $minus [expr {[dict get $minus fingers] - $half}] \
    input_minus_b $minus $half \
    input_plus_b $plus [expr {[dict get $plus fingers] - $half}]] {
    draw::device $name [dict get $size model] [dict get $size w] [dict get $size l] $fingers top
}
foreach name {dummy_left dummy_right} {
    draw::device $name [dict get $plus model] [dict get $plus w] [dict get $plus l] 1 top
}

# Draw the mirror and cascode rows, gates at the top
foreach {name mirrored} {
    sink_left 0 cascode_n_left 0 bias_cascode_n 0 cascode_n_right 1 sink_right 1
    cascode_p_left 0 bias_cascode_p 0 cascode_p_right 1
} {
    set size [draw::size $sizes $name]
    draw::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] top $mirrored
}

# Draw the bias sources, gates at the bottom
# The tail halves and the folding sources are drawn once the placement has chosen their sub-rows.
foreach {name mirrored} {
    bias_source_p 0 bias_source_n 1
} {
    set size [draw::size $sizes $name]
    draw::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] bottom $mirrored
}

# Placement

puts "ota: placing rows"
set tail_bias {bias_sink_p bias_diode bias_sink_c}
set pair_row {dummy_left input_plus_a input_minus_a input_minus_b input_plus_b dummy_right}
set mirror_row {sink_left cascode_n_left bias_cascode_n cascode_n_right sink_right}
set cascode_row {cascode_p_left bias_cascode_p cascode_p_right}
set tail [draw::size $sizes tail]
set tail_model [dict get $tail model]
set tail_w [dict get $tail w]
set tail_gap $ota::device_gap(nfet_01v8)

# Find the top of the first tail sub-row, whose diffusion bottoms lie on y = 0
set tail_top [expr {$tail_w + [draw::rule gate_extension] + $draw::well_margin($tail_model)}]
foreach name $tail_bias {
    set tail_top [expr {max($tail_top, [draw::get $name w] + [draw::far_inset $name])}]
}

# Place the pair above the lower rail
set lower_rail [expr {$tail_top + $ota::tap_clearance}]
set lower_rail_top [expr {$lower_rail + $ota::tap_width}]
set pair_bottom [expr {$lower_rail_top + $ota::tap_clearance}]
set pair_w [draw::get dummy_left w]
draw::row $pair_row [expr {$pair_bottom + $pair_w}] $ota::pair_gap
set pair_bar_top [lindex [draw::get input_plus_a bar] 3]
set upper_rail [expr {$pair_bar_top + $ota::tap_clearance}]
set upper_rail_top [expr {$upper_rail + $ota::tap_width}]

# Place the mirror row above the upper rail, diffusion tops aligned
set widest 0
foreach name $mirror_row {
    set widest [expr {max($widest, [draw::get $name w])}]
}
draw::row $mirror_row [expr {$upper_rail_top + $ota::tap_clearance + $widest}] $ota::device_gap(nfet_01v8)
set mirror_bar [draw::bar_middle cascode_n_left]

# Place a well tap under the cascodes, with the sink gate bus over it on metal2
# The tap keeps 0.4 um of metal1 space from the gate bars below it.
set well_tap [expr {[lindex [draw::get cascode_n_left bar] 3] + 0.4}]
set well_tap_top [expr {$well_tap + $ota::tap_width}]
set bus_y [expr {($well_tap + $well_tap_top) / 2.0}]
set widest 0
foreach name $cascode_row {
    set widest [expr {max($widest, [draw::get $name w])}]
}
draw::row $cascode_row [expr {$well_tap_top + $ota::tap_clearance + $widest}] $ota::device_gap(pfet_01v8)

# Place a well tap between the two gate bars
set middle_tap [expr {[lindex [draw::get cascode_p_left bar] 3] + 0.3}]

# Give the steps from a tap up to the next source diffusion and from a tail diffusion down to the next tap
# A tap under a tail gate bar keeps 0.4 um of metal1 space from it, as the well tap does.
set above_tap [expr {$ota::tap_width + 0.3 + $draw::bar_height - $draw::metal_half + $draw::gate_contact(pfet_01v8)}]
set below_edge [expr {$draw::gate_contact($tail_model) + $draw::bar_height - $draw::metal_half + 0.4}]

# Fold the tail and source rows into the sub-rows that give the least cell area
# The tail halves and the folding sources are split into a left and a right device in each
# sub-row, the first of which also holds the row's bias devices. Extra tail sub-rows go
# below the first, extra source sub-rows above it, each with its own tap.
set source_left [draw::size $sizes source_left]
set source_right [draw::size $sizes source_right]
set source_model [dict get $source_left model]
set source_gap $ota::device_gap(pfet_01v8)
set source_w [tcl::mathfunc::max [dict get $source_left w] [draw::get bias_source_p w] [draw::get bias_source_n w]]
set tail_fingers [dict get $tail fingers]
set tail_half [expr {$tail_fingers / 2}]
set tail_extra [expr {[draw::row_width $tail_bias $tail_gap] + 2 * $tail_gap}]
set source_extra [expr {[draw::row_width {bias_source_p bias_source_n} $source_gap] + $source_gap}]
set fixed_width [tcl::mathfunc::max [draw::row_width $pair_row $ota::pair_gap] \
    [draw::row_width $mirror_row $ota::device_gap(nfet_01v8)] [draw::row_width $cascode_row $source_gap]]
set tail_bottom [expr {$tail_top - [draw::extent $tail_bias height max]}]
set tail_pitch [expr {$below_edge + $ota::tap_width + $ota::tap_clearance + $tail_w}]
set source_pitch [expr {$above_tap + $source_w + $ota::tap_clearance}]
set best_area 1e12
for {set tail_count 1} {$tail_count <= $tail_half} {incr tail_count} {
    set tail_widths [lindex [ota::fold $tail_half $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] 1]
    for {set source_count 1} {$source_count <= [dict get $source_left fingers]} {incr source_count} {
        set source_widths [lindex [ota::fold [dict get $source_left fingers] $source_count $source_extra \
            $source_model [dict get $source_left l] $source_gap] 1]
        set width [tcl::mathfunc::max $fixed_width {*}$tail_widths {*}$source_widths]
        set top [expr {$middle_tap + $source_count * $source_pitch + $ota::tap_width}]
        set bottom [expr {$tail_bottom - ($tail_count - 1) * $tail_pitch}]
        set area [expr {($width + 2 * $ota::lane_offset) * ($top - $bottom)}]
        if {$area < $best_area - 0.01} {
            set best_area $area
            set plan [list $tail_count $source_count]
        }
    }
}
lassign $plan tail_count source_count
puts "ota: tail row in $tail_count sub-rows, source row in $source_count sub-rows"

# Draw the tail halves and the folding sources of every sub-row
lassign [ota::fold $tail_half $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] tail_lefts
lassign [ota::fold [expr {$tail_fingers - $tail_half}] $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] tail_rights
lassign [ota::fold [dict get $source_left fingers] $source_count $source_extra $source_model \
    [dict get $source_left l] $source_gap] source_lefts
lassign [ota::fold [dict get $source_right fingers] $source_count $source_extra [dict get $source_right model] \
    [dict get $source_right l] $source_gap] source_rights
set tail_rows {}
set k 1
foreach left_fingers $tail_lefts right_fingers $tail_rights {
    draw::device tail_left_$k $tail_model $tail_w [dict get $tail l] $left_fingers bottom 0
    draw::device tail_right_$k $tail_model $tail_w [dict get $tail l] $right_fingers bottom 1
    if {$k == 1} {
        lappend tail_rows [list bias_sink_p tail_left_1 bias_diode tail_right_1 bias_sink_c]
    } else {
        lappend tail_rows [list tail_left_$k tail_right_$k]
    }
    incr k
}
set source_rows {}
set k 1
foreach left_fingers $source_lefts right_fingers $source_rights {
    draw::device source_left_$k $source_model [dict get $source_left w] [dict get $source_left l] $left_fingers bottom 0
    draw::device source_right_$k [dict get $source_right model] [dict get $source_right w] \
        [dict get $source_right l] $right_fingers bottom 1
    if {$k == 1} {
        lappend source_rows [list source_left_1 bias_source_p bias_source_n source_right_1]
    } else {
        lappend source_rows [list source_left_$k source_right_$k]
    }
    incr k
}

# Stack the tail sub-rows downwards from y = 0, each below a substrate tap
set tail_taps {}
set edge 0
foreach names $tail_rows {
    if {$names ne [lindex $tail_rows 0]} {
        set tap [expr {$edge - $below_edge - $ota::tap_width}]
        lappend tail_taps $tap
        set edge [expr {$tap - $ota::tap_clearance - $tail_w}]
    }
    draw::row $names $edge $tail_gap
}

# Stack the source sub-rows upwards, each above a well tap
set source_taps {}
set tap $middle_tap
foreach names $source_rows {
    draw::row $names [expr {$tap + $above_tap}] $source_gap
    set tap [expr {[draw::extent $names diff_top max] + $ota::tap_clearance}]
    lappend source_taps $tap
}
set vdd_rail [lindex $source_taps end]
set vdd_rail_top [expr {$vdd_rail + $ota::tap_width}]

# Outline

# Leave room outside the rows for the well straps and the bias lanes
set all_devices [concat {*}$tail_rows $pair_row $mirror_row $cascode_row {*}$source_rows]
set x_min [draw::extent $all_devices left min]
set x_max [draw::extent $all_devices right max]
set strap_left [expr {$x_min - $ota::strap_offset - $ota::tap_width}]
set strap_right [expr {$x_max + $ota::strap_offset + $ota::tap_width}]
set left_lane [expr {$x_min - $ota::lane_offset}]
set right_lane [expr {$x_max + $ota::lane_offset}]

# Supplies

puts "ota: drawing rails, guard ring and well"

# Draw the well taps, the top one being the vdd rail, and the n-well around the PMOS rows
# Magic's LU.3 wants every p-diffusion within 15 um of an n-tap, so each PMOS row has a tap on both sides.
set well_taps [concat [list $well_tap $middle_tap] $source_taps]
foreach y $well_taps {
    draw::tap_strip n $strap_left $y $strap_right [expr {$y + $ota::tap_width}]
}
draw::rect nwell [expr {$strap_left - 0.25}] [expr {$well_tap - 0.25}] [expr {$strap_right + 0.25}] [expr {$vdd_rail_top + 0.25}]

# Strap the well taps together on metal2, outside the rows
foreach x [list $strap_left [expr {$strap_right - $ota::tap_width}]] {
    set x2 [expr {$x + $ota::tap_width}]
    draw::rect m2 $x $well_tap $x2 $vdd_rail_top
    foreach y $well_taps {
        draw::via1_grid $x $y $x2 [expr {$y + $ota::tap_width}]
    }
}

# Draw the guard ring, its lower and upper sides running the full width as vss rails
# The sides stop at the rails, so their contacts keep clear of the rails' contacts wherever
# the ring ends against the rows around it.
set ring_left [expr {[draw::get dummy_left left] - $ota::tap_clearance - $ota::tap_width}]
set ring_right [expr {[draw::get dummy_right right] + $ota::tap_clearance + $ota::tap_width}]
set rail_left [expr {min($x_min, $ring_left)}]
set rail_right [expr {max($x_max, $ring_right)}]
if {[llength $tail_taps] > 0} {
    set rail_left [expr {min($rail_left, $x_min - $ota::tap_clearance - $ota::tap_width)}]
    set rail_right [expr {max($rail_right, $x_max + $ota::tap_clearance + $ota::tap_width)}]
}
draw::tap_strip p $rail_left $lower_rail $rail_right $lower_rail_top
draw::tap_strip p $rail_left $upper_rail $rail_right $upper_rail_top
draw::tap_strip p $ring_left $lower_rail_top [expr {$ring_left + $ota::tap_width}] $upper_rail
draw::tap_strip p [expr {$ring_right - $ota::tap_width}] $lower_rail_top $ring_right $upper_rail

# Draw a substrate tap between tail sub-rows, joined to the one above at both ends
set above $lower_rail
foreach y $tail_taps {
    set y2 [expr {$y + $ota::tap_width}]
    draw::tap_strip p $rail_left $y $rail_right $y2
    draw::tap_strip p $rail_left $y2 [expr {$rail_left + $ota::tap_width}] $above
    draw::tap_strip p [expr {$rail_right - $ota::tap_width}] $y2 $rail_right $above
    set above $y
}

# Tie the sources of the rail devices
foreach names $tail_rows tap [concat [list $lower_rail] $tail_taps] {
    foreach name $names {
        draw::tie $name sources [expr {$tap + 0.2}]
    }
}
foreach name {sink_left bias_cascode_n sink_right} {
    draw::tie $name sources [expr {$upper_rail_top - 0.2}]
}
foreach names $source_rows tap $source_taps {
    foreach name $names {
        draw::tie $name sources [expr {$tap + 0.2}]
    }
}
draw::tie bias_cascode_p sources [expr {$well_tap_top - 0.2}]

# Tie the dummies' drains, sources and gates to the ring
foreach name {dummy_left dummy_right} {
    draw::tie $name drains [expr {$lower_rail_top - 0.2}]
    draw::tie $name sources [expr {$lower_rail_top - 0.2}]
    lassign [draw::get $name bar] x1 y1 x2 y2
    draw::rect m1 $x1 $y1 $x2 [expr {$upper_rail + 0.2}]
}

# Bias and tail row

puts "ota: routing the bias and tail row"

# Draw the ibias bar and the drain track of every tail sub-row
set ibias_bars {}
set tail_tracks {}
set k 1
foreach names $tail_rows {
    lappend ibias_bars [draw::bar $names]
    set y [lindex [draw::tracks $names 1] 0]
    foreach name [lsearch -all -inline -not -exact $names bias_diode] {
        draw::strips_to_track $name drains $y
    }
    draw::track $y {*}[draw::span tail_left_$k drains]
    draw::track $y {*}[draw::span tail_right_$k drains]
    lappend tail_tracks $y
    incr k
}
set ibias_bar [lindex $ibias_bars 0]
set tail_track [lindex $tail_tracks 0]
draw::tie_to_bar bias_diode drains

# Run the bias sinks' drains out to their lanes
draw::track $tail_track $left_lane [lindex [draw::span bias_sink_p drains] 1]
draw::track $tail_track [lindex [draw::span bias_sink_c drains] 0] $right_lane

# Join the ibias bars of the tail sub-rows on metal3
if {[llength $ibias_bars] > 1} {
    set spans {}
    set ys {}
    foreach bar $ibias_bars {
        lappend spans [list [lindex $bar 0] [lindex $bar 2]]
        lappend ys [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
    }
    set x [draw::column $spans [lindex $ys 0] [lindex $ys end]]
    foreach y $ys {
        draw::stack $x $y
    }
}

# Input pair

puts "ota: routing the input pair"

# Take the pair's drains and sources onto three tracks
lassign [draw::tracks {input_plus_a input_minus_a input_minus_b input_plus_b} 3] fold_left_y fold_right_y pair_tail_y
set pair_left [lindex [draw::get input_plus_a strips] 0]
set pair_right [lindex [lsort -real [draw::get input_plus_b strips]] end]
foreach name {input_plus_a input_plus_b} {
    draw::strips_to_track $name drains $fold_left_y
}
foreach name {input_minus_a input_minus_b} {
    draw::strips_to_track $name drains $fold_right_y
}
foreach name {input_plus_a input_minus_a input_minus_b input_plus_b} {
    draw::strips_to_track $name sources $pair_tail_y
}
foreach y [list $fold_left_y $fold_right_y $pair_tail_y] {
    draw::track $y $pair_left $pair_right
}

# Join the outer gate bars over the inner one on metal2
set inp_left [draw::bar input_plus_a]
set inp_right [draw::bar input_plus_b]
set inn_bar [draw::bar {input_minus_a input_minus_b}]
set inp_y [draw::bar_middle input_plus_a]
set inp_x1 [expr {[lindex $inp_left 2] - 0.3}]
set inp_x2 [expr {[lindex $inp_right 0] + 0.3}]
draw::via1 $inp_x1 $inp_y
draw::via1 $inp_x2 $inp_y

# Jog the join over the upper rail in the middle and raise inn to metal3 there
# Elsewhere the join covers the whole inn bar, so this stack is the only way in from the level above.
set jog [expr {$draw::pad_width / 2.0 + 0.5}]
set jog_y [expr {($upper_rail + $upper_rail_top) / 2.0}]
draw::track $inp_y $inp_x1 -$jog
draw::track $inp_y $jog $inp_x2
foreach x [list -$jog $jog] {
    draw::rect m2 [expr {$x - 0.2}] $inp_y [expr {$x + 0.2}] $jog_y
}
draw::track $jog_y -$jog $jog
draw::stack 0 $inp_y
draw::rect m3 -0.3 [expr {$inp_y - 0.3}] 0.3 [expr {$inp_y + 0.3}]

# Run the tail up from both tail halves
foreach side {left right} {
    set spans [list [list $pair_left $pair_right]]
    for {set k 1} {$k <= [llength $tail_rows]} {incr k} {
        lappend spans [draw::span tail_${side}_$k drains]
    }
    set x [draw::column $spans [lindex $tail_tracks end] $pair_tail_y]
    foreach y $tail_tracks {
        draw::via2 $x $y
    }
    draw::via2 $x $pair_tail_y
}

# Mirror row

puts "ota: routing the mirror row"

# Draw the gate bars and the tracks, sink and cascode sharing one track on each side
set center_bar [draw::bar {cascode_n_left bias_cascode_n cascode_n_right}]
set sink_left_bar [draw::bar sink_left]
set sink_right_bar [draw::bar sink_right]
draw::tie_to_bar bias_cascode_n drains
lassign [draw::tracks {sink_left cascode_n_left cascode_n_right sink_right} 2] mirror_track_y sink_track_y
draw::strips_to_track sink_left drains $sink_track_y
draw::strips_to_track cascode_n_left sources $sink_track_y
draw::track $sink_track_y [lindex [draw::span sink_left drains] 0] [lindex [draw::span cascode_n_left sources] 1]
draw::strips_to_track sink_right drains $sink_track_y
draw::strips_to_track cascode_n_right sources $sink_track_y
draw::track $sink_track_y [lindex [draw::span cascode_n_right sources] 0] [lindex [draw::span sink_right drains] 1]
draw::strips_to_track cascode_n_left drains $mirror_track_y
draw::track $mirror_track_y {*}[draw::span cascode_n_left drains]
draw::strips_to_track cascode_n_right drains $mirror_track_y
draw::track $mirror_track_y {*}[draw::span cascode_n_right drains]

# Join both sink gates over the bus
set stub_left [expr {([lindex $sink_left_bar 0] + [lindex $sink_left_bar 2]) / 2.0}]
set stub_right [expr {([lindex $sink_right_bar 0] + [lindex $sink_right_bar 2]) / 2.0}]
foreach x [list $stub_left $stub_right] {
    draw::via1 $x $mirror_bar
    draw::rect m2 [expr {$x - 0.2}] [expr {$mirror_bar - 0.2}] [expr {$x + 0.2}] $bus_y
}
draw::track $bus_y $stub_left $stub_right

# PMOS rows

puts "ota: routing the PMOS rows"

# Draw a drain track in every source sub-row and both tracks of the cascodes
set source_tracks {}
foreach names $source_rows {
    set drained [lsearch -all -inline -not -exact $names bias_source_p]
    set y [lindex [draw::tracks $drained 1] 0]
    foreach name $drained {
        draw::strips_to_track $name drains $y
        draw::track $y {*}[draw::span $name drains]
    }
    lappend source_tracks $y
}
set source_track_y [lindex $source_tracks 0]
lassign [draw::tracks {cascode_p_left cascode_p_right} 2] fold_track_y cascode_drain_y
foreach name {cascode_p_left cascode_p_right} {
    draw::strips_to_track $name sources $fold_track_y
    draw::track $fold_track_y {*}[draw::span $name sources]
    draw::strips_to_track $name drains $cascode_drain_y
    draw::track $cascode_drain_y {*}[draw::span $name drains]
}

# Draw the gate bars, each running out to its outer lane
set cascode_bar [draw::bar $cascode_row 0 [expr {$right_lane + 0.3 - [lindex [draw::get cascode_p_right bar] 2]}]]
set bias_p_ys {}
foreach names $source_rows {
    set first [lindex $names 0]
    draw::bar $names [expr {[lindex [draw::get $first bar] 0] - $left_lane + 0.3}] 0
    lappend bias_p_ys [draw::bar_middle $first]
}
draw::tie_to_bar bias_source_p drains
draw::tie_to_bar bias_cascode_p drains

# Vertical nets

puts "ota: routing the vertical nets"

# Run the folding nodes and the mirror and output nets on metal3
foreach {side fold_net} {left fold_left_y right fold_right_y} {
    set cascode_p cascode_p_$side
    set cascode_n cascode_n_$side
    set drain_x [draw::column [list [draw::span $cascode_p drains] [draw::span $cascode_n drains]] \
        $cascode_drain_y $mirror_track_y]
    draw::via2 $drain_x $cascode_drain_y
    draw::via2 $drain_x $mirror_track_y
    if {$side eq "left"} {
        draw::via2 $drain_x $bus_y
    }
    set pair_y [set $fold_net]
    set spans [list [draw::span $cascode_p sources] [list $pair_left $pair_right]]
    for {set k 1} {$k <= [llength $source_rows]} {incr k} {
        lappend spans [draw::span source_${side}_$k drains]
    }
    set fold_x [draw::column $spans [lindex $source_tracks end] $pair_y]
    foreach y $source_tracks {
        draw::via2 $fold_x $y
    }
    draw::via2 $fold_x $fold_track_y
    draw::via2 $fold_x $pair_y
}

# Run cascode_n_gate from its source device down to the centre bar
set gate_x [draw::column [list [draw::span bias_source_n drains] [list [lindex $center_bar 0] [lindex $center_bar 2]]] \
    $source_track_y $mirror_bar]
draw::via2 $gate_x $source_track_y
draw::stack $gate_x $mirror_bar

# Run bias_p and cascode_p_gate up the outer lanes
draw::via2 $left_lane $tail_track
foreach y $bias_p_ys {
    draw::stack $left_lane $y
}
draw::m3_line $left_lane $tail_track [lindex $bias_p_ys end]
set cascode_bar_y [expr {([lindex $cascode_bar 1] + [lindex $cascode_bar 3]) / 2.0}]
draw::via2 $right_lane $tail_track
draw::stack $right_lane $cascode_bar_y
draw::m3_line $right_lane $tail_track $cascode_bar_y

# Ports

puts "ota: labelling ports"

# Label each port on a drawn shape, in the schematic's order
set out_span [draw::span cascode_n_right drains]
set ports [list \
    inp metal2 [list -0.2 [expr {$jog_y - 0.2}] 0.2 [expr {$jog_y + 0.2}]] \
    inn metal1 [list -0.2 [lindex $inn_bar 1] 0.2 [lindex $inn_bar 3]] \
    out metal2 [list [lindex $out_span 0] [expr {$mirror_track_y - 0.2}] [lindex $out_span 1] [expr {$mirror_track_y + 0.2}]] \
    ibias metal1 $ibias_bar \
    vdd metal1 [list $x_min $vdd_rail $x_max $vdd_rail_top] \
    vss metal1 [list $x_min $lower_rail $x_max $lower_rail_top]]
draw::ports $ports

# Output

# Report the size and write the GDS
draw::write ota
quit -noprompt
