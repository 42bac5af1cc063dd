# Folded-cascode amplifier layout

package require json
source [file join [file dirname [info script]] draw.tcl]

# Run the rest of this script inside a catch, so that an error stops Magic with status 1
if {![info exists draw::running]} {
    draw::run ota [info script]
}

namespace eval ota {}

# Layout choices

# Space device boxes in a row
set ota::device_gap(nfet_01v8) 0.6
set ota::device_gap(pfet_01v8) 0.5
set ota::pair_gap 0.6

# Size the taps and the outer columns
# The well straps keep room for a via between them and a row's outer dummy, where a gate bar
# leaving for its lane bridges the dummy on metal2.
set ota::tap_width 0.8
set ota::tap_clearance 0.5
set ota::strap_offset 0.7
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

# Share a matched pair's fingers a side among sub-rows, the first also holding devices of the given width
proc ota::share_pairs {fingers count extra model l gap} {
    set counts [lrepeat $count 1]
    for {set left [expr {$fingers - $count}]} {$left > 0} {incr left -1} {
        set best {}
        for {set k 0} {$k < $count} {incr k} {
            set width [expr {[pair_width $model $l [expr {[lindex $counts $k] + 1}] $gap] + ($k == 0 ? $extra : 0)}]
            if {$best eq {} || $width < $best_width - 0.001} {
                set best $k
                set best_width $width
            }
        }
        lset counts $best [expr {[lindex $counts $best] + 1}]
    }
    set widths {}
    for {set k 0} {$k < $count} {incr k} {
        lappend widths [expr {[pair_width $model $l [lindex $counts $k] $gap] + ($k == 0 ? $extra : 0)}]
    }
    return [list $counts $widths]
}

# Interdigitated pairs

# Plan the segments of a matched pair with the given fingers a side, in row order
# An even count gives A B B A in equal halves, so both centroids lie on the middle. An odd count
# gives A B A B A with one finger of A in the middle, which leaves the centroids one finger pitch
# and one segment gap apart, divided by the count. Flip reverses the order, so that two odd
# sub-rows in opposite orders cancel.
proc ota::segments {fingers flip} {
    set half [expr {$fingers / 2}]
    if {$fingers % 2 == 0} {
        set plan [list a $half b $half b $half a $half]
    } else {
        set plan [list a $half b $half a 1 b [expr {$half + 1}] a $half]
    }
    set segments {}
    foreach {side count} $plan {
        if {$count > 0} {
            lappend segments [list $side $count]
        }
    }
    if {$flip} {
        set segments [lreverse $segments]
    }
    return $segments
}

# Give the width of an interdigitated pair with its end dummies
proc ota::pair_width {model l fingers gap} {
    set segments [segments $fingers 0]
    set width [expr {2 * [draw::box_width $model $l 1] + ([llength $segments] + 1) * $gap}]
    foreach segment $segments {
        set width [expr {$width + [draw::box_width $model $l [lindex $segment 1]]}]
    }
    return $width
}

# Draw a matched pair as interdigitated segments between two one-finger dummies
# The left device takes the outer segments, or the right one when swap is set. The segments
# right of the middle are mirrored, so the row is symmetric wherever the count is even. The
# segments of the devices named in sourced begin and end on a source strip, so that the extra
# strip of a segment of even count lies on a rail or a quiet node.
# The result holds the row's names in order and the segments of each side.
proc ota::interdigitate {left right dummy size fingers gate_side flip swap sourced} {
    set model [dict get $size model]
    set w [dict get $size w]
    set l [dict get $size l]
    set segments [segments $fingers $flip]
    draw::device ${dummy}_left $model $w $l 1 $gate_side
    set names [list ${dummy}_left]
    set sides [dict create a {} b {}]
    set k 0
    foreach segment $segments {
        lassign $segment side count
        set device [expr {($side eq "a") != $swap ? $left : $right}]
        set name ${device}_[expr {[llength [dict get $sides $side]] + 1}]
        draw::device $name $model $w $l $count $gate_side [expr {2 * $k >= [llength $segments]}]
        if {[lsearch -exact $sourced $device] >= 0} {
            draw::source_ends $name
        }
        dict lappend sides $side $name
        lappend names $name
        incr k
    }
    draw::device ${dummy}_right $model $w $l 1 $gate_side 1
    lappend names ${dummy}_right
    if {$swap} {
        set sides [dict create a [dict get $sides b] b [dict get $sides a]]
    }
    return [dict create names $names left [dict get $sides a] right [dict get $sides b] \
        dummies [list ${dummy}_left ${dummy}_right]]
}

# Give the mean x of the gates of some segments
proc ota::centroid {names} {
    set sum 0.0
    set count 0
    foreach name $names {
        set strips [lsort -real [draw::get $name strips]]
        for {set k 1} {$k < [llength $strips]} {incr k} {
            set sum [expr {$sum + ([lindex $strips $k] + [lindex $strips [expr {$k - 1}]]) / 2.0}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Tie a dummy's gate, drains and sources to the rail at y
proc ota::tie_dummy {name rail} {
    draw::bar $name
    draw::tie_to_bar $name drains
    draw::tie $name drains $rail
    draw::tie $name sources $rail
}

# Widen a span over another one that it overlaps by less than 2 um
proc ota::reach {span target} {
    lassign $span low high
    lassign $target target_low target_high
    if {min($high, $target_high) - max($low, $target_low) >= 2.0} {
        return $span
    }
    return [list [expr {min($low, $target_low)}] [expr {max($high, $target_high)}]]
}

# Give the place a given distance to either side of x that lies in a span and nearer its middle
proc ota::away {x span distance} {
    lassign $span low high
    set middle [expr {($low + $high) / 2.0}]
    set best {}
    foreach place [list [expr {$x - $distance}] [expr {$x + $distance}]] {
        if {$place >= $low && $place <= $high && ($best eq {} || abs($place - $middle) < abs($best - $middle))} {
            set best $place
        }
    }
    return $best
}

# Give spans that leave a column at least 2 um in common, taking the whole ones where they do not
proc ota::common {spans wholes} {
    lassign [overlap $spans] low high
    if {$high - $low >= 2.0} {
        return $spans
    }
    return $wholes
}

# Give the overlap of some spans
proc ota::overlap {spans} {
    set low -1e9
    set high 1e9
    foreach span $spans {
        set low [expr {max($low, [lindex $span 0])}]
        set high [expr {min($high, [lindex $span 1])}]
    }
    return [list $low $high]
}

# Sizes

# Remove the last GDS first, so that a run that stops leaves none
file delete build/gds/ota.gds

puts "ota: reading sizes/ota.json"
set sizes [draw::read_sizes sizes/ota.json]

# Check every device that the rows draw, with the model of its row
foreach {name model} {
    tail nfet_01v8 bias_diode nfet_01v8 bias_sink_p nfet_01v8 bias_sink_c nfet_01v8
    input_plus nfet_01v8 input_minus nfet_01v8
    sink_left nfet_01v8 sink_right nfet_01v8 cascode_n_left nfet_01v8 cascode_n_right nfet_01v8
    bias_cascode_n nfet_01v8
    cascode_p_left pfet_01v8 cascode_p_right pfet_01v8 bias_cascode_p pfet_01v8
    source_left pfet_01v8 source_right pfet_01v8 bias_source_p pfet_01v8 bias_source_n pfet_01v8
} {
    draw::check_device $sizes $name $model
}

# Check the finger counts that the rows need
if {[dict get [draw::size $sizes tail] fingers] < 2} {
    draw::refuse {*}[draw::finger_field $sizes tail] \
        "the tail is drawn in two halves either side of the bias diode, so it needs 2 fingers or more"
}
draw::check_match $sizes input_plus input_minus "the input pair is drawn plus, minus, minus, plus"
set pair_fingers [dict get [draw::size $sizes input_plus] fingers]
if {$pair_fingers % 2} {
    draw::refuse {*}[draw::finger_field $sizes input_plus] \
        "input_plus has $pair_fingers fingers and is drawn in two equal segments, so it needs an even number"
}
foreach {left right} {
    source_left source_right cascode_p_left cascode_p_right
    cascode_n_left cascode_n_right sink_left sink_right
} {
    draw::check_match $sizes $left $right "$right is interdigitated with $left"
}

# Check that every finger is wide enough for the metal2 tracks across it
foreach {name tracks} {
    tail 1 bias_diode 1 bias_sink_p 1 bias_sink_c 1 input_plus 3
    sink_left 4 cascode_n_left 4 cascode_p_left 4 source_left 2 bias_source_n 2
} {
    set group [dict get $sizes devices $name group]
    set w [dict get $sizes groups $group w]
    set least [expr {$draw::track_pitch * ($tracks + 1)}]
    if {$w < $least - 1e-6} {
        draw::refuse groups.$group.w $w "$name carries $tracks metal2 tracks across its fingers, so it needs $least um or more"
    }
}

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

# Draw the mirror row's cascodes and sinks interdigitated, gates at the top
# Each pair lies between its own dummies, the cascode bias diode on the left. The output side
# of each cascode pair takes the outer segments, and the mirror side's segments end on their
# sources, so that mirror has the shorter tracks and the fewer drain strips.
set size [draw::size $sizes bias_cascode_n]
draw::device bias_cascode_n [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] top
set cascode_n [ota::interdigitate cascode_n_left cascode_n_right cascode_n_dummy \
    [draw::size $sizes cascode_n_left] [dict get [draw::size $sizes cascode_n_left] fingers] top 0 1 cascode_n_left]
set sink [ota::interdigitate sink_left sink_right sink_dummy \
    [draw::size $sizes sink_left] [dict get [draw::size $sizes sink_left] fingers] top 0 0 {sink_left sink_right}]

# Draw the PMOS cascodes interdigitated, with their bias diode on the right
set cascode_p [ota::interdigitate cascode_p_left cascode_p_right cascode_p_dummy \
    [draw::size $sizes cascode_p_left] [dict get [draw::size $sizes cascode_p_left] fingers] top 0 1 cascode_p_left]
set size [draw::size $sizes bias_cascode_p]
draw::device bias_cascode_p [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] top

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
set mirror_row [concat bias_cascode_n [dict get $cascode_n names] [dict get $sink names]]
set cascode_row [concat [dict get $cascode_p names] bias_cascode_p]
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
set mirror_bar [draw::bar_middle cascode_n_left_1]

# Place a well tap under the cascodes, with the sink gate bus over it on metal2
# The tap keeps 0.4 um of metal1 space from the gate bars below it.
set well_tap [expr {[lindex [draw::get cascode_n_left_1 bar] 3] + 0.4}]
set well_tap_top [expr {$well_tap + $ota::tap_width}]
set bus_y [expr {($well_tap + $well_tap_top) / 2.0}]
set widest 0
foreach name $cascode_row {
    set widest [expr {max($widest, [draw::get $name w])}]
}
draw::row $cascode_row [expr {$well_tap_top + $ota::tap_clearance + $widest}] $ota::device_gap(pfet_01v8)

# Place a well tap between the two gate bars
set middle_tap [expr {[lindex [draw::get cascode_p_left_1 bar] 3] + 0.3}]

# Give the steps from a tap up to the next source diffusion and from a tail diffusion down to the next tap
# A tap under a tail gate bar keeps 0.4 um of metal1 space from it, as the well tap does.
set above_tap [expr {$ota::tap_width + 0.3 + $draw::bar_height - $draw::metal_half + $draw::gate_contact(pfet_01v8)}]
set below_edge [expr {$draw::gate_contact($tail_model) + $draw::bar_height - $draw::metal_half + 0.4}]

# Fold the tail and source rows into the sub-rows that give the least cell area
# The tail halves are split into a left and a right device in each sub-row, and the folding
# sources into an interdigitated pair in each sub-row. The first sub-row also holds the row's
# bias devices. Extra tail sub-rows go below the first, extra source sub-rows above it, each
# with its own tap.
set source [draw::size $sizes source_left]
set source_model [dict get $source model]
set source_l [dict get $source l]
set source_gap $ota::device_gap(pfet_01v8)
set source_w [tcl::mathfunc::max [dict get $source w] [draw::get bias_source_p w] [draw::get bias_source_n w]]
set tail_fingers [dict get $tail fingers]
set tail_half [expr {$tail_fingers / 2}]
set tail_extra [expr {[draw::row_width $tail_bias $tail_gap] + 2 * $tail_gap}]
set source_extra [expr {[draw::row_width {bias_source_p bias_source_n} $source_gap] + $source_gap}]
set fixed_width [tcl::mathfunc::max [draw::row_width $pair_row $ota::pair_gap] \
    [draw::row_width $mirror_row $ota::device_gap(nfet_01v8)] [draw::row_width $cascode_row $source_gap]]
set tail_bottom [expr {$tail_top - [draw::extent $tail_bias height max]}]
set tail_pitch [expr {$below_edge + $ota::tap_width + $ota::tap_clearance + $tail_w}]
set source_pitch [expr {$above_tap + $source_w + $ota::tap_clearance}]
for {set source_count 1} {$source_count <= [dict get $source fingers]} {incr source_count} {
    set source_plans($source_count) [ota::share_pairs [dict get $source fingers] $source_count $source_extra \
        $source_model $source_l $source_gap]
}
set best_area 1e12
for {set tail_count 1} {$tail_count <= $tail_half} {incr tail_count} {
    set tail_widths [lindex [ota::fold $tail_half $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] 1]
    for {set source_count 1} {$source_count <= [dict get $source fingers]} {incr source_count} {
        set source_widths [lindex $source_plans($source_count) 1]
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
# The outer segments go to each side in turn, so both folding nodes get as much track. Odd
# sub-rows are ordered so that their offsets alternate in sign and cancel in pairs.
lassign [ota::fold $tail_half $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] tail_lefts
lassign [ota::fold [expr {$tail_fingers - $tail_half}] $tail_count $tail_extra $tail_model [dict get $tail l] $tail_gap] tail_rights
set source_counts [lindex $source_plans($source_count) 0]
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
set source_pairs {}
set sign 0
set k 1
foreach fingers $source_counts {
    set swap [expr {($k - 1) % 2}]
    set pair [ota::interdigitate source_left_$k source_right_$k source_dummy_$k $source $fingers bottom \
        [expr {$swap ^ $sign}] $swap [list source_left_$k source_right_$k]]
    if {$fingers % 2} {
        set sign [expr {!$sign}]
    }
    lappend source_pairs $pair
    if {$k == 1} {
        lappend source_rows [concat {bias_source_p bias_source_n} [dict get $pair names]]
    } else {
        lappend source_rows [dict get $pair names]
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

# Report how far apart the centroids of each matched load lie along its rows
set source_lefts {}
set source_rights {}
foreach pair $source_pairs {
    lappend source_lefts {*}[dict get $pair left]
    lappend source_rights {*}[dict get $pair right]
}
foreach {left right lefts rights} [list source_left source_right $source_lefts $source_rights \
    cascode_p_left cascode_p_right [dict get $cascode_p left] [dict get $cascode_p right] \
    cascode_n_left cascode_n_right [dict get $cascode_n left] [dict get $cascode_n right] \
    sink_left sink_right [dict get $sink left] [dict get $sink right]] {
    set apart [expr {abs([ota::centroid $lefts] - [ota::centroid $rights])}]
    puts [format "ota: %s and %s centroids %.3f um apart" $left $right $apart]
}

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
foreach name [concat [dict get $sink left] [dict get $sink right] bias_cascode_n] {
    draw::tie $name sources [expr {$upper_rail_top - 0.2}]
}
foreach names $source_rows tap $source_taps {
    foreach name $names {
        draw::tie $name sources [expr {$tap + 0.2}]
    }
}
draw::tie bias_cascode_p sources [expr {$well_tap_top - 0.2}]

# Tie the loads' dummies to the rail below or above them, gates included
foreach name [concat [dict get $cascode_n dummies] [dict get $sink dummies]] {
    ota::tie_dummy $name [expr {$upper_rail_top - 0.2}]
}
foreach name [dict get $cascode_p dummies] {
    ota::tie_dummy $name [expr {$well_tap_top - 0.2}]
}
foreach pair $source_pairs tap $source_taps {
    foreach name [dict get $pair dummies] {
        ota::tie_dummy $name [expr {$tap + 0.2}]
    }
}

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
set pair_track [draw::track_width_for [list $fold_left_y $fold_right_y $pair_tail_y]]
foreach y [list $fold_left_y $fold_right_y $pair_tail_y] {
    draw::track $y $pair_left $pair_right $pair_track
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

# Keep the metal3 columns off the inn pad and off the left join, where the level above reaches inp
draw::reserve 0 $inp_y $inp_y
for {set x [expr {$inp_x1 - 0.2}]} {$x <= -$jog + 0.2} {set x [expr {$x + 0.4}]} {
    draw::reserve $x $inp_y $inp_y
}
draw::reserve [expr {-$jog + 0.2}] $inp_y $inp_y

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

# Draw the gate bars, the cascodes' bar bridged over a dummy to the bias diode's
set cascode_n_bar [draw::bar_over [concat bias_cascode_n [dict get $cascode_n names]] [dict get $cascode_n dummies]]
set sink_segments [concat [dict get $sink left] [dict get $sink right]]
set sink_bar [draw::bar $sink_segments]
draw::tie_to_bar bias_cascode_n drains

# Run four tracks through both pairs, sink_left and sink_right shared by the sinks and the cascodes
# The sink tracks lie between mirror and out, which would couple side by side.
set cascode_n_segments [concat [dict get $cascode_n left] [dict get $cascode_n right]]
set mirror_tracks [draw::tracks [concat $cascode_n_segments $sink_segments] 4]
lassign $mirror_tracks mirror_track_y sink_left_y sink_right_y out_track_y
set mirror_track [draw::track_width_for $mirror_tracks]
foreach {side drain_y sink_y} [list left $mirror_track_y $sink_left_y right $out_track_y $sink_right_y] {
    foreach name [dict get $cascode_n $side] {
        draw::strips_to_track $name drains $drain_y
        draw::strips_to_track $name sources $sink_y
    }
    foreach name [dict get $sink $side] {
        draw::strips_to_track $name drains $sink_y
    }
    lassign [draw::span [dict get $cascode_n $side] sources] x1 x2
    lassign [draw::span [dict get $sink $side] drains] x3 x4
    draw::track $sink_y [expr {min($x1, $x3)}] [expr {max($x2, $x4)}] $mirror_track
}
set cascode_n_whole [list [expr {$x_min + 0.3}] [expr {$x_max - 0.3}]]

# PMOS rows

puts "ota: routing the PMOS rows"

# Take the drains of every source sub-row onto two tracks, bias_source_n sharing the upper one
# The folding nodes' tracks are drawn with their columns below.
set source_tracks {}
set source_spans {}
set source_wholes {}
foreach names $source_rows pair $source_pairs {
    set drained [concat [dict get $pair left] [dict get $pair right]]
    if {[lsearch -exact $names bias_source_n] >= 0} {
        lappend drained bias_source_n
    }
    set ys [draw::tracks $drained 2]
    set spans {}
    foreach side {left right} y $ys {
        foreach name [dict get $pair $side] {
            draw::strips_to_track $name drains $y
        }
        lappend spans [draw::span [dict get $pair $side] drains]
    }
    if {[lsearch -exact $names bias_source_n] >= 0} {
        draw::strips_to_track bias_source_n drains [lindex $ys 0]
        draw::track [lindex $ys 0] {*}[draw::span bias_source_n drains] [draw::track_width_for $ys]
        set source_track_y [lindex $ys 0]
    }
    lappend source_tracks $ys
    lappend source_spans $spans
    lappend source_wholes [draw::span [concat [dict get $pair left] [dict get $pair right]] strips]
}

# Take the cascodes onto four tracks, the folding nodes' between mirror and out as in the mirror row
set cascode_p_segments [concat [dict get $cascode_p left] [dict get $cascode_p right]]
set cascode_tracks [draw::tracks $cascode_p_segments 4]
lassign $cascode_tracks mirror_drain_y fold_left_track fold_right_track out_drain_y
foreach {side fold_y drain_y} [list left $fold_left_track $mirror_drain_y right $fold_right_track $out_drain_y] {
    foreach name [dict get $cascode_p $side] {
        draw::strips_to_track $name sources $fold_y
        draw::strips_to_track $name drains $drain_y
    }
}
set cascode_p_whole $cascode_n_whole

# Draw the gate bars, each running out to its outer lane over the dummies in its way
set cascode_bar [draw::bar_over $cascode_row [dict get $cascode_p dummies] {} [expr {$right_lane + 0.3}]]
set bias_p_ys {}
foreach names $source_rows pair $source_pairs {
    draw::bar_over $names [dict get $pair dummies] [expr {$left_lane - 0.3}]
    lappend bias_p_ys [draw::bar_middle [lindex $names 0]]
}
draw::tie_to_bar bias_source_p drains
draw::tie_to_bar bias_cascode_p drains

# Vertical nets

puts "ota: routing the vertical nets"

# Run the output and mirror nets down from the cascodes on metal3, mirror also to the sink gates' bus
# Where a column's own strips leave less than 2 um in common, its tracks run across their whole
# rows instead, which for the cascodes and the mirror row is the cell's width, since nothing else
# runs on metal2 at their heights. The cascodes' tracks also reach over the mirror row's where
# these barely overlap.
# Columns of the two sides are kept 3 um apart where they can, since side by side at the least
# pitch they couple several fF.
set column_x {}
foreach {side drain_y track_y} [list right $out_drain_y $out_track_y left $mirror_drain_y $mirror_track_y] {
    lassign [ota::common [list [draw::span [dict get $cascode_p $side] drains] [draw::span [dict get $cascode_n $side] drains]] \
        [list $cascode_p_whole $cascode_n_whole]] upper lower
    set upper [ota::reach $upper $lower]
    set prefer [expr {$column_x eq {} ? {} : [ota::away $column_x [ota::overlap [list $upper $lower]] 3.0]}]
    set column_x [draw::column [list $upper $lower] $drain_y $track_y $prefer]
    draw::track $drain_y {*}$upper [draw::track_width_for $cascode_tracks]
    draw::track $track_y {*}$lower $mirror_track
    draw::via2 $column_x $drain_y
    draw::via2 $column_x $track_y
    set ${side}_x $column_x
    set ${side}_span $lower
}
draw::via2 $left_x $bus_y
set stub [expr {[lindex $sink_bar 0] + 0.3}]
draw::via1 $stub $mirror_bar
draw::rect m2 [expr {$stub - 0.2}] [expr {$mirror_bar - 0.2}] [expr {$stub + 0.2}] $bus_y
draw::track $bus_y $stub $left_x
set out_span $right_span

# Run the folding nodes from the source sub-rows through the cascodes to the pair
set column_x {}
foreach {side pair_y cascode_y} [list right $fold_right_y $fold_right_track left $fold_left_y $fold_left_track] {
    set index [expr {$side eq "left" ? 0 : 1}]
    set spans [list [draw::span [dict get $cascode_p $side] sources] [list $pair_left $pair_right]]
    set wholes [list $cascode_p_whole [list $pair_left $pair_right]]
    foreach row_spans $source_spans whole $source_wholes {
        lappend spans [lindex $row_spans $index]
        lappend wholes $whole
    }
    set spans [ota::common $spans $wholes]
    set top_y [lindex $source_tracks end $index]
    set prefer [expr {$column_x eq {} ? {} : [ota::away $column_x [ota::overlap $spans] 3.0]}]
    set column_x [draw::column $spans $top_y $pair_y $prefer]
    draw::track $cascode_y {*}[lindex $spans 0] [draw::track_width_for $cascode_tracks]
    foreach ys $source_tracks span [lrange $spans 2 end] {
        draw::track [lindex $ys $index] {*}$span [draw::track_width_for $ys]
        draw::via2 $column_x [lindex $ys $index]
    }
    draw::via2 $column_x $cascode_y
    draw::via2 $column_x $pair_y
}

# Run cascode_n_gate from its source device down to the middle tap, along it on metal2 and down to the bar
# The two columns need not share an x, so the bias source and the mirror row's cascodes may lie anywhere.
set middle_y [expr {$middle_tap + $ota::tap_width / 2.0}]
set up_x [draw::column [list [draw::span bias_source_n drains]] $source_track_y $middle_y]
draw::via2 $up_x $source_track_y
draw::via2 $up_x $middle_y
set bar_left [lindex [draw::get [lindex [dict get $cascode_n names] 1] bar] 0]
set bar_right [lindex [draw::get [lindex [dict get $cascode_n names] end-1] bar] 2]
set down_x [draw::column [list [list [expr {$bar_left + 1.0}] [expr {$bar_right - 1.0}]]] $middle_y $mirror_bar]
draw::via2 $down_x $middle_y
draw::stack $down_x $mirror_bar
draw::track $middle_y $up_x $down_x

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
set half [expr {$mirror_track / 2.0}]
set ports [list \
    inp metal2 [list -0.2 [expr {$jog_y - 0.2}] 0.2 [expr {$jog_y + 0.2}]] \
    inn metal1 [list -0.2 [lindex $inn_bar 1] 0.2 [lindex $inn_bar 3]] \
    out metal2 [list [lindex $out_span 0] [expr {$out_track_y - $half}] [lindex $out_span 1] [expr {$out_track_y + $half}]] \
    ibias metal1 $ibias_bar \
    vdd metal1 [list $x_min $vdd_rail $x_max $vdd_rail_top] \
    vss metal1 [list $x_min $lower_rail $x_max $lower_rail_top]]
draw::ports $ports

# Output

# Report the size and write the GDS
draw::write ota
quit -noprompt
