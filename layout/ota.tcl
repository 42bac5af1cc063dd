# Folded-cascode amplifier layout

package require json

namespace eval ota {
    variable placed [dict create]
    variable columns {}
}

# Layout choices

# Space device boxes in a row
set ota::device_gap(nfet_01v8) 0.6
set ota::device_gap(pfet_01v8) 0.5
set ota::pair_gap 0.6

# Size the wiring, in um
set ota::bar_height 0.4
set ota::track_width 0.4
set ota::pad_width 0.5
set ota::m3_pitch 0.8

# Size the taps and the outer columns
set ota::tap_width 0.8
set ota::tap_clearance 0.5
set ota::strap_offset 0.3
set ota::lane_offset 2.0

# Generator geometry

# The kit's nfet generator takes its gate contact distance from the rule set, the pfet generator
# overrides it with 0.32 um and paints its own n-well 0.18 um around the diffusion and gate.
set ota::gate_contact(nfet_01v8) [dict get $::sky130::ruleset gate_to_polycont]
set ota::gate_contact(pfet_01v8) 0.32
set ota::well_margin(nfet_01v8) 0
set ota::well_margin(pfet_01v8) [dict get $::sky130::ruleset sub_surround]

# Metal1 over a contact strip or gate pad reaches 0.03 um past its 0.17 um contacts
set ota::metal_half [expr {[dict get $::sky130::ruleset contact_size] / 2.0 + 0.03}]

# Units

# Read a rule of the kit's generator
proc ota::rule {name} {
    return [dict get $::sky130::ruleset $name]
}

# Round to the 5 nm grid
proc ota::on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Write a length for Magic
proc ota::um {value} {
    return [format %.3fum [on_grid $value]]
}

# Painting

# Paint a rectangle given by two corners
proc ota::rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Put a via1 on metal1
# A contact strip is narrower than the via, so metal1 runs 0.06 um past the via along the strip.
proc ota::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Fill an overlap of metal1 and metal2 with via1s
proc ota::via1_grid {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.2}]} {$x <= $x2 - 0.2 + 0.001} {set x [expr {$x + 0.4}]} {
        for {set y [expr {$y1 + 0.2}]} {$y <= $y2 - 0.2 + 0.001} {set y [expr {$y + 0.4}]} {
            via1 $x $y
        }
    }
}

# Put a via2 with its metal3 cover
proc ota::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Stack vias from metal1 up to metal3
proc ota::stack {x y} {
    variable pad_width
    set half [expr {$pad_width / 2.0}]
    via1 $x $y
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via2 $x $y
}

# Draw a metal2 track past its end vias
proc ota::track {y x1 x2} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

# Draw a metal3 line past its end vias
proc ota::m3_line {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Draw a substrate or well tap strip with metal1 over its whole width
proc ota::tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set half [expr {[rule contact_size] / 2.0}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set left [expr {min($x1, $x2) + 0.2}]
        set right [expr {max($x1, $x2) - 0.2}]
        rect $contact $left [expr {$middle - $half}] $right [expr {$middle + $half}]
        rect li [expr {$left - [rule metal_surround]}] [expr {$middle - $half}] \
            [expr {$right + [rule metal_surround]}] [expr {$middle + $half}]
        rect mcon $left [expr {$middle - $half}] $right [expr {$middle + $half}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set bottom [expr {min($y1, $y2) + 0.2}]
        set top [expr {max($y1, $y2) - 0.2}]
        rect $contact [expr {$middle - $half}] $bottom [expr {$middle + $half}] $top
        rect li [expr {$middle - $half}] [expr {$bottom - [rule metal_surround]}] \
            [expr {$middle + $half}] [expr {$top + [rule metal_surround]}]
        rect mcon [expr {$middle - $half}] $bottom [expr {$middle + $half}] $top
    }
    rect m1 $x1 $y1 $x2 $y2
}

# Devices

# Look up a device's model, w, l and fingers in the sizes
proc ota::size {sizes device} {
    set entry [dict get $sizes devices $device]
    set group [dict get $sizes groups [dict get $entry group]]
    return [dict create \
        model [dict get $group model] \
        w [dict get $group w] \
        l [dict get $group l] \
        fingers [expr {[dict get $group fingers] * [dict get $entry count]}]]
}

# Draw one device with the kit's generator, gate contacts on one side only
# Magic refuses a second use of a cell at the very place of the first, and equal sizes give
# one generated cell, so each new device starts below the last.
proc ota::device {name model w l fingers gate_side {mirrored 0}} {
    variable placed
    set top [expr {$gate_side eq "top"}]
    set start [expr {-100 - 20 * [dict size $placed]}]
    box values 0um ${start}um 0um ${start}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $fingers m 1 guard 0 \
        topc $top botc [expr {!$top}]
    select cell $name
    if {$mirrored} {
        sideways
    }
    set bounds [box values]
    select clear
    dict set placed $name [dict create model $model w $w l $l fingers $fingers \
        gate_side $gate_side mirrored $mirrored \
        width [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
        height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    check_width $name
}

# Give the strip pitch of a device
proc ota::pitch {name} {
    variable placed
    return [expr {[dict get $placed $name l] + 2 * [rule gate_to_diffcont]}]
}

# Give the box width of a device that the strip positions assume
proc ota::box_width {model l fingers} {
    variable well_margin
    set inset [expr {[rule diff_surround] + [rule contact_size] / 2.0}]
    return [expr {$fingers * ($l + 2 * [rule gate_to_diffcont]) + 2 * $inset + 2 * $well_margin($model)}]
}

# Compare the drawn width with the one that the strip positions assume
proc ota::check_width {name} {
    variable placed
    set entry [dict get $placed $name]
    set expected [box_width [dict get $entry model] [dict get $entry l] [dict get $entry fingers]]
    if {abs($expected - [dict get $entry width]) > 0.006} {
        error "$name: generator drew [dict get $entry width] um wide, expected $expected um"
    }
}

# Give a device's box size
proc ota::width {name} {
    variable placed
    return [dict get $placed $name width]
}

proc ota::height {name} {
    variable placed
    return [dict get $placed $name height]
}

# Give the distance from the box to the diffusion, on the side away from the gate contacts
proc ota::far_inset {name} {
    variable placed
    variable well_margin
    return [expr {[rule gate_extension] + $well_margin([dict get $placed $name model])}]
}

# Place a device by its gate-side diffusion edge
proc ota::place {name left edge} {
    variable placed
    set entry [dict get $placed $name]
    set w [dict get $entry w]
    if {[dict get $entry gate_side] eq "top"} {
        set bottom [expr {$edge - $w - [far_inset $name]}]
    } else {
        set bottom [expr {$edge + $w + [far_inset $name] - [height $name]}]
    }
    select cell $name
    move to [um $left] [um $bottom]
    select clear
    dict set placed $name left [on_grid $left]
    dict set placed $name bottom [on_grid $bottom]
    measure $name
}

# Record the strips, diffusion and gate bar of a placed device
proc ota::measure {name} {
    variable placed
    variable gate_contact
    variable well_margin
    variable bar_height
    variable metal_half
    set entry [dict get $placed $name]
    set model [dict get $entry model]
    set left [dict get $entry left]
    set bottom [dict get $entry bottom]
    set w [dict get $entry w]
    set fingers [dict get $entry fingers]
    set inset [expr {$well_margin($model) + [rule diff_surround] + [rule contact_size] / 2.0}]

    # Number strips from the drain at finger zero
    set strips {}
    set drains {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {[dict get $entry mirrored]} {
            set x [on_grid [expr {$left + [width $name] - $inset - $k * [pitch $name]}]]
        } else {
            set x [on_grid [expr {$left + $inset + $k * [pitch $name]}]]
        }
        lappend strips $x
        if {$k % 2 == 0} {
            lappend drains $x
        } else {
            lappend sources $x
        }
    }
    set sorted [lsort -real $strips]

    # Find the diffusion and the gate contact row
    if {[dict get $entry gate_side] eq "top"} {
        set diff_bottom [expr {$bottom + [far_inset $name]}]
        set diff_top [expr {$diff_bottom + $w}]
        set pad [expr {$diff_top + $gate_contact($model)}]
        set bar_bottom [expr {$pad - $metal_half}]
        set bar_top [expr {$bar_bottom + $bar_height}]
    } else {
        set diff_top [expr {$bottom + [height $name] - [far_inset $name]}]
        set diff_bottom [expr {$diff_top - $w}]
        set pad [expr {$diff_bottom - $gate_contact($model)}]
        set bar_top [expr {$pad + $metal_half}]
        set bar_bottom [expr {$bar_top - $bar_height}]
    }
    dict set entry strips $strips
    dict set entry drains $drains
    dict set entry sources $sources
    dict set entry diff_bottom [on_grid $diff_bottom]
    dict set entry diff_top [on_grid $diff_top]
    dict set entry bar [list [on_grid [expr {[lindex $sorted 0] + [rule gate_to_diffcont]}]] [on_grid $bar_bottom] \
        [on_grid [expr {[lindex $sorted end] - [rule gate_to_diffcont]}]] [on_grid $bar_top]]
    dict set entry right [on_grid [expr {$left + [width $name]}]]
    dict set entry top [on_grid [expr {$bottom + [height $name]}]]
    dict set placed $name $entry
}

# Look up a placed device's value
proc ota::get {name key} {
    variable placed
    return [dict get $placed $name $key]
}

# Give the middle of a device's gate bar
proc ota::bar_middle {name} {
    lassign [get $name bar] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Routing within devices

# Run a device's strips of one kind on to a rail
proc ota::tie {name kind to {half {}}} {
    variable metal_half
    if {$half eq {}} {
        set half $metal_half
    }
    set diff_bottom [get $name diff_bottom]
    set diff_top [get $name diff_top]
    foreach x [get $name $kind] {
        if {$to > $diff_top} {
            rect m1 [expr {$x - $half}] $diff_top [expr {$x + $half}] $to
        } else {
            rect m1 [expr {$x - $half}] $to [expr {$x + $half}] $diff_bottom
        }
    }
}

# Tie strips to the device's own gate bar
# A strip as narrow as its contact would leave 0.05 um notches beside the gate pads,
# so the tie fills the whole space between neighbouring pads.
proc ota::tie_to_bar {name kind} {
    lassign [get $name bar] x1 y1 x2 y2
    set half [expr {[rule gate_to_diffcont] + [rule poly_surround] - 0.06}]
    if {$y1 > [get $name diff_top]} {
        tie $name $kind $y2 $half
    } else {
        tie $name $kind $y1 $half
    }
}

# Draw one gate bar over the gate contacts of several devices
proc ota::bar {names {extra_left 0} {extra_right 0}} {
    set lefts {}
    set rights {}
    foreach name $names {
        lassign [get $name bar] x1 y1 x2 y2
        lappend lefts $x1
        lappend rights $x2
    }
    set left [expr {[tcl::mathfunc::min {*}$lefts] - $extra_left}]
    set right [expr {[tcl::mathfunc::max {*}$rights] + $extra_right}]
    rect m1 $left $y1 $right $y2
    return [list $left $y1 $right $y2]
}

# Put vias from a device's strips of one kind onto a metal2 track
proc ota::strips_to_track {name kind y} {
    foreach x [get $name $kind] {
        via1 $x $y
    }
}

# Give the leftmost and rightmost strip of one kind
proc ota::span {name kind} {
    set xs [lsort -real [get $name $kind]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Run a metal3 column through every span
# It takes the free place nearest the middle of the spans' overlap, clear of the earlier
# columns that share its height.
proc ota::column {spans y1 y2} {
    variable m3_pitch
    variable columns
    set low -1e9
    set high 1e9
    foreach span $spans {
        set low [expr {max($low, [lindex $span 0])}]
        set high [expr {min($high, [lindex $span 1])}]
    }
    if {$low > $high} {
        error "no common column in $spans"
    }
    set middle [on_grid [expr {($low + $high) / 2.0}]]
    set candidates [list $middle]
    for {set step 1} {$step <= 40} {incr step} {
        foreach sign {-1 1} {
            lappend candidates [on_grid [expr {$middle + $sign * $step * 0.25}]]
        }
    }
    foreach x $candidates {
        if {$x < $low || $x > $high} {
            continue
        }
        set clear 1
        foreach other $columns {
            lassign $other other_x other_y1 other_y2
            if {abs($x - $other_x) < $m3_pitch && min($y1, $y2) < $other_y2 + $m3_pitch
                    && max($y1, $y2) > $other_y1 - $m3_pitch} {
                set clear 0
            }
        }
        if {$clear} {
            lappend columns [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
            m3_line $x $y1 $y2
            return $x
        }
    }
    error "no free column in $spans from y = $y1 to $y2"
}

# Lay out a row centred on x = 0, left to right
proc ota::row {names edge gap} {
    set left [expr {-[row_width $names $gap] / 2.0}]
    foreach name $names {
        place $name $left $edge
        set left [expr {$left + [width $name] + $gap}]
    }
}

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
    set one [box_width $model $l 1]
    set finger_width [expr {2 * ([box_width $model $l 2] - $one)}]
    set starts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [expr {2 * $one + $gap + ($k == 0 ? $extra : 0)}]
    }
    return [share $fingers $starts $finger_width]
}

# Give the width of a row of drawn devices
proc ota::row_width {names gap} {
    set total [expr {$gap * ([llength $names] - 1)}]
    foreach name $names {
        set total [expr {$total + [width $name]}]
    }
    return $total
}

# Pick the least or greatest of one value over devices
proc ota::extent {names key pick} {
    set values {}
    foreach name $names {
        lappend values [get $name $key]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# Space metal2 tracks evenly inside the diffusion common to some devices, top first
proc ota::tracks {names count} {
    variable track_width
    set bottom [extent $names diff_bottom max]
    set top [extent $names diff_top min]
    set step [expr {($top - $bottom) / ($count + 1.0)}]
    if {$step < $track_width + 0.2} {
        error "devices $names are too narrow for $count tracks"
    }
    set ys {}
    for {set k $count} {$k >= 1} {incr k -1} {
        lappend ys [on_grid [expr {$bottom + $k * $step}]]
    }
    return $ys
}

# Sizes

# Remove the last GDS first, since Magic exits with 0 even when this script fails
file delete build/gds/ota.gds

puts "ota: reading sizes/ota.json"
set file [open sizes/ota.json]
set sizes [json::json2dict [read $file]]
close $file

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
    set size [ota::size $sizes $device]
    ota::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] bottom $mirrored
}

# Split each input device in two for an ABBA row between dummies
set plus [ota::size $sizes input_plus]
set minus [ota::size $sizes input_minus]
set half [expr {[dict get $plus fingers] / 2}]
foreach {name size fingers} [list \
    input_plus_a $plus $half \
    input_minus_a $minus [expr {[dict get $minus fingers] - $half}] \
    input_minus_b $minus $half \
    input_plus_b $plus [expr {[dict get $plus fingers] - $half}]] {
    ota::device $name [dict get $size model] [dict get $size w] [dict get $size l] $fingers top
}
foreach name {dummy_left dummy_right} {
    ota::device $name [dict get $plus model] [dict get $plus w] [dict get $plus l] 1 top
}

# Draw the mirror and cascode rows, gates at the top
foreach {name mirrored} {
    sink_left 0 cascode_n_left 0 bias_cascode_n 0 cascode_n_right 1 sink_right 1
    cascode_p_left 0 bias_cascode_p 0 cascode_p_right 1
} {
    set size [ota::size $sizes $name]
    ota::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] top $mirrored
}

# Draw the bias sources, gates at the bottom
# The tail halves and the folding sources are drawn once the placement has chosen their sub-rows.
foreach {name mirrored} {
    bias_source_p 0 bias_source_n 1
} {
    set size [ota::size $sizes $name]
    ota::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] bottom $mirrored
}

# Placement

puts "ota: placing rows"
set tail_bias {bias_sink_p bias_diode bias_sink_c}
set pair_row {dummy_left input_plus_a input_minus_a input_minus_b input_plus_b dummy_right}
set mirror_row {sink_left cascode_n_left bias_cascode_n cascode_n_right sink_right}
set cascode_row {cascode_p_left bias_cascode_p cascode_p_right}
set tail [ota::size $sizes tail]
set tail_model [dict get $tail model]
set tail_w [dict get $tail w]
set tail_gap $ota::device_gap(nfet_01v8)

# Find the top of the first tail sub-row, whose diffusion bottoms lie on y = 0
set tail_top [expr {$tail_w + [ota::rule gate_extension] + $ota::well_margin($tail_model)}]
foreach name $tail_bias {
    set tail_top [expr {max($tail_top, [ota::get $name w] + [ota::far_inset $name])}]
}

# Place the pair above the lower rail
set lower_rail [expr {$tail_top + $ota::tap_clearance}]
set lower_rail_top [expr {$lower_rail + $ota::tap_width}]
set pair_bottom [expr {$lower_rail_top + $ota::tap_clearance}]
set pair_w [ota::get dummy_left w]
ota::row $pair_row [expr {$pair_bottom + $pair_w}] $ota::pair_gap
set pair_bar_top [lindex [ota::get input_plus_a bar] 3]
set upper_rail [expr {$pair_bar_top + $ota::tap_clearance}]
set upper_rail_top [expr {$upper_rail + $ota::tap_width}]

# Place the mirror row above the upper rail, diffusion tops aligned
set widest 0
foreach name $mirror_row {
    set widest [expr {max($widest, [ota::get $name w])}]
}
ota::row $mirror_row [expr {$upper_rail_top + $ota::tap_clearance + $widest}] $ota::device_gap(nfet_01v8)
set mirror_bar [ota::bar_middle cascode_n_left]

# Place a well tap under the cascodes, with the sink gate bus over it on metal2
# The tap keeps 0.4 um of metal1 space from the gate bars below it.
set well_tap [expr {[lindex [ota::get cascode_n_left bar] 3] + 0.4}]
set well_tap_top [expr {$well_tap + $ota::tap_width}]
set bus_y [expr {($well_tap + $well_tap_top) / 2.0}]
set widest 0
foreach name $cascode_row {
    set widest [expr {max($widest, [ota::get $name w])}]
}
ota::row $cascode_row [expr {$well_tap_top + $ota::tap_clearance + $widest}] $ota::device_gap(pfet_01v8)

# Place a well tap between the two gate bars
set middle_tap [expr {[lindex [ota::get cascode_p_left bar] 3] + 0.3}]

# Give the steps from a tap up to the next source diffusion and from a tail diffusion down to the next tap
# A tap under a tail gate bar keeps 0.4 um of metal1 space from it, as the well tap does.
set above_tap [expr {$ota::tap_width + 0.3 + $ota::bar_height - $ota::metal_half + $ota::gate_contact(pfet_01v8)}]
set below_edge [expr {$ota::gate_contact($tail_model) + $ota::bar_height - $ota::metal_half + 0.4}]

# Fold the tail and source rows into the sub-rows that give the least cell area
# The tail halves and the folding sources are split into a left and a right device in each
# sub-row, the first of which also holds the row's bias devices. Extra tail sub-rows go
# below the first, extra source sub-rows above it, each with its own tap.
set source_left [ota::size $sizes source_left]
set source_right [ota::size $sizes source_right]
set source_model [dict get $source_left model]
set source_gap $ota::device_gap(pfet_01v8)
set source_w [tcl::mathfunc::max [dict get $source_left w] [ota::get bias_source_p w] [ota::get bias_source_n w]]
set tail_fingers [dict get $tail fingers]
set tail_half [expr {$tail_fingers / 2}]
set tail_extra [expr {[ota::row_width $tail_bias $tail_gap] + 2 * $tail_gap}]
set source_extra [expr {[ota::row_width {bias_source_p bias_source_n} $source_gap] + $source_gap}]
set fixed_width [tcl::mathfunc::max [ota::row_width $pair_row $ota::pair_gap] \
    [ota::row_width $mirror_row $ota::device_gap(nfet_01v8)] [ota::row_width $cascode_row $source_gap]]
set tail_bottom [expr {$tail_top - [ota::extent $tail_bias height max]}]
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
    ota::device tail_left_$k $tail_model $tail_w [dict get $tail l] $left_fingers bottom 0
    ota::device tail_right_$k $tail_model $tail_w [dict get $tail l] $right_fingers bottom 1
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
    ota::device source_left_$k $source_model [dict get $source_left w] [dict get $source_left l] $left_fingers bottom 0
    ota::device source_right_$k [dict get $source_right model] [dict get $source_right w] \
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
    ota::row $names $edge $tail_gap
}

# Stack the source sub-rows upwards, each above a well tap
set source_taps {}
set tap $middle_tap
foreach names $source_rows {
    ota::row $names [expr {$tap + $above_tap}] $source_gap
    set tap [expr {[ota::extent $names diff_top max] + $ota::tap_clearance}]
    lappend source_taps $tap
}
set vdd_rail [lindex $source_taps end]
set vdd_rail_top [expr {$vdd_rail + $ota::tap_width}]

# Outline

# Leave room outside the rows for the well straps and the bias lanes
set all_devices [concat {*}$tail_rows $pair_row $mirror_row $cascode_row {*}$source_rows]
set x_min [ota::extent $all_devices left min]
set x_max [ota::extent $all_devices right max]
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
    ota::tap_strip n $strap_left $y $strap_right [expr {$y + $ota::tap_width}]
}
ota::rect nwell [expr {$strap_left - 0.25}] [expr {$well_tap - 0.25}] [expr {$strap_right + 0.25}] [expr {$vdd_rail_top + 0.25}]

# Strap the well taps together on metal2, outside the rows
foreach x [list $strap_left [expr {$strap_right - $ota::tap_width}]] {
    set x2 [expr {$x + $ota::tap_width}]
    ota::rect m2 $x $well_tap $x2 $vdd_rail_top
    foreach y $well_taps {
        ota::via1_grid $x $y $x2 [expr {$y + $ota::tap_width}]
    }
}

# Draw the guard ring, its lower and upper sides running the full width as vss rails
# The sides stop at the rails, so their contacts keep clear of the rails' contacts wherever
# the ring ends against the rows around it.
set ring_left [expr {[ota::get dummy_left left] - $ota::tap_clearance - $ota::tap_width}]
set ring_right [expr {[ota::get dummy_right right] + $ota::tap_clearance + $ota::tap_width}]
set rail_left [expr {min($x_min, $ring_left)}]
set rail_right [expr {max($x_max, $ring_right)}]
if {[llength $tail_taps] > 0} {
    set rail_left [expr {min($rail_left, $x_min - $ota::tap_clearance - $ota::tap_width)}]
    set rail_right [expr {max($rail_right, $x_max + $ota::tap_clearance + $ota::tap_width)}]
}
ota::tap_strip p $rail_left $lower_rail $rail_right $lower_rail_top
ota::tap_strip p $rail_left $upper_rail $rail_right $upper_rail_top
ota::tap_strip p $ring_left $lower_rail_top [expr {$ring_left + $ota::tap_width}] $upper_rail
ota::tap_strip p [expr {$ring_right - $ota::tap_width}] $lower_rail_top $ring_right $upper_rail

# Draw a substrate tap between tail sub-rows, joined to the one above at both ends
set above $lower_rail
foreach y $tail_taps {
    set y2 [expr {$y + $ota::tap_width}]
    ota::tap_strip p $rail_left $y $rail_right $y2
    ota::tap_strip p $rail_left $y2 [expr {$rail_left + $ota::tap_width}] $above
    ota::tap_strip p [expr {$rail_right - $ota::tap_width}] $y2 $rail_right $above
    set above $y
}

# Tie the sources of the rail devices
foreach names $tail_rows tap [concat [list $lower_rail] $tail_taps] {
    foreach name $names {
        ota::tie $name sources [expr {$tap + 0.2}]
    }
}
foreach name {sink_left bias_cascode_n sink_right} {
    ota::tie $name sources [expr {$upper_rail_top - 0.2}]
}
foreach names $source_rows tap $source_taps {
    foreach name $names {
        ota::tie $name sources [expr {$tap + 0.2}]
    }
}
ota::tie bias_cascode_p sources [expr {$well_tap_top - 0.2}]

# Tie the dummies' drains, sources and gates to the ring
foreach name {dummy_left dummy_right} {
    ota::tie $name drains [expr {$lower_rail_top - 0.2}]
    ota::tie $name sources [expr {$lower_rail_top - 0.2}]
    lassign [ota::get $name bar] x1 y1 x2 y2
    ota::rect m1 $x1 $y1 $x2 [expr {$upper_rail + 0.2}]
}

# Bias and tail row

puts "ota: routing the bias and tail row"

# Draw the ibias bar and the drain track of every tail sub-row
set ibias_bars {}
set tail_tracks {}
set k 1
foreach names $tail_rows {
    lappend ibias_bars [ota::bar $names]
    set y [lindex [ota::tracks $names 1] 0]
    foreach name [lsearch -all -inline -not -exact $names bias_diode] {
        ota::strips_to_track $name drains $y
    }
    ota::track $y {*}[ota::span tail_left_$k drains]
    ota::track $y {*}[ota::span tail_right_$k drains]
    lappend tail_tracks $y
    incr k
}
set ibias_bar [lindex $ibias_bars 0]
set tail_track [lindex $tail_tracks 0]
ota::tie_to_bar bias_diode drains

# Run the bias sinks' drains out to their lanes
ota::track $tail_track $left_lane [lindex [ota::span bias_sink_p drains] 1]
ota::track $tail_track [lindex [ota::span bias_sink_c drains] 0] $right_lane

# Join the ibias bars of the tail sub-rows on metal3
if {[llength $ibias_bars] > 1} {
    set spans {}
    set ys {}
    foreach bar $ibias_bars {
        lappend spans [list [lindex $bar 0] [lindex $bar 2]]
        lappend ys [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
    }
    set x [ota::column $spans [lindex $ys 0] [lindex $ys end]]
    foreach y $ys {
        ota::stack $x $y
    }
}

# Input pair

puts "ota: routing the input pair"

# Take the pair's drains and sources onto three tracks
lassign [ota::tracks {input_plus_a input_minus_a input_minus_b input_plus_b} 3] fold_left_y fold_right_y pair_tail_y
set pair_left [lindex [ota::get input_plus_a strips] 0]
set pair_right [lindex [lsort -real [ota::get input_plus_b strips]] end]
foreach name {input_plus_a input_plus_b} {
    ota::strips_to_track $name drains $fold_left_y
}
foreach name {input_minus_a input_minus_b} {
    ota::strips_to_track $name drains $fold_right_y
}
foreach name {input_plus_a input_minus_a input_minus_b input_plus_b} {
    ota::strips_to_track $name sources $pair_tail_y
}
foreach y [list $fold_left_y $fold_right_y $pair_tail_y] {
    ota::track $y $pair_left $pair_right
}

# Join the outer gate bars over the inner one on metal2
set inp_left [ota::bar input_plus_a]
set inp_right [ota::bar input_plus_b]
set inn_bar [ota::bar {input_minus_a input_minus_b}]
set inp_y [ota::bar_middle input_plus_a]
set inp_x1 [expr {[lindex $inp_left 2] - 0.3}]
set inp_x2 [expr {[lindex $inp_right 0] + 0.3}]
ota::via1 $inp_x1 $inp_y
ota::via1 $inp_x2 $inp_y
ota::track $inp_y $inp_x1 $inp_x2

# Run the tail up from both tail halves
foreach side {left right} {
    set spans [list [list $pair_left $pair_right]]
    for {set k 1} {$k <= [llength $tail_rows]} {incr k} {
        lappend spans [ota::span tail_${side}_$k drains]
    }
    set x [ota::column $spans [lindex $tail_tracks end] $pair_tail_y]
    foreach y $tail_tracks {
        ota::via2 $x $y
    }
    ota::via2 $x $pair_tail_y
}

# Mirror row

puts "ota: routing the mirror row"

# Draw the gate bars and the tracks, sink and cascode sharing one track on each side
set center_bar [ota::bar {cascode_n_left bias_cascode_n cascode_n_right}]
set sink_left_bar [ota::bar sink_left]
set sink_right_bar [ota::bar sink_right]
ota::tie_to_bar bias_cascode_n drains
lassign [ota::tracks {sink_left cascode_n_left cascode_n_right sink_right} 2] mirror_track_y sink_track_y
ota::strips_to_track sink_left drains $sink_track_y
ota::strips_to_track cascode_n_left sources $sink_track_y
ota::track $sink_track_y [lindex [ota::span sink_left drains] 0] [lindex [ota::span cascode_n_left sources] 1]
ota::strips_to_track sink_right drains $sink_track_y
ota::strips_to_track cascode_n_right sources $sink_track_y
ota::track $sink_track_y [lindex [ota::span cascode_n_right sources] 0] [lindex [ota::span sink_right drains] 1]
ota::strips_to_track cascode_n_left drains $mirror_track_y
ota::track $mirror_track_y {*}[ota::span cascode_n_left drains]
ota::strips_to_track cascode_n_right drains $mirror_track_y
ota::track $mirror_track_y {*}[ota::span cascode_n_right drains]

# Join both sink gates over the bus
set stub_left [expr {([lindex $sink_left_bar 0] + [lindex $sink_left_bar 2]) / 2.0}]
set stub_right [expr {([lindex $sink_right_bar 0] + [lindex $sink_right_bar 2]) / 2.0}]
foreach x [list $stub_left $stub_right] {
    ota::via1 $x $mirror_bar
    ota::rect m2 [expr {$x - 0.2}] [expr {$mirror_bar - 0.2}] [expr {$x + 0.2}] $bus_y
}
ota::track $bus_y $stub_left $stub_right

# PMOS rows

puts "ota: routing the PMOS rows"

# Draw a drain track in every source sub-row and both tracks of the cascodes
set source_tracks {}
foreach names $source_rows {
    set drained [lsearch -all -inline -not -exact $names bias_source_p]
    set y [lindex [ota::tracks $drained 1] 0]
    foreach name $drained {
        ota::strips_to_track $name drains $y
        ota::track $y {*}[ota::span $name drains]
    }
    lappend source_tracks $y
}
set source_track_y [lindex $source_tracks 0]
lassign [ota::tracks {cascode_p_left cascode_p_right} 2] fold_track_y cascode_drain_y
foreach name {cascode_p_left cascode_p_right} {
    ota::strips_to_track $name sources $fold_track_y
    ota::track $fold_track_y {*}[ota::span $name sources]
    ota::strips_to_track $name drains $cascode_drain_y
    ota::track $cascode_drain_y {*}[ota::span $name drains]
}

# Draw the gate bars, each running out to its outer lane
set cascode_bar [ota::bar $cascode_row 0 [expr {$right_lane + 0.3 - [lindex [ota::get cascode_p_right bar] 2]}]]
set bias_p_ys {}
foreach names $source_rows {
    set first [lindex $names 0]
    ota::bar $names [expr {[lindex [ota::get $first bar] 0] - $left_lane + 0.3}] 0
    lappend bias_p_ys [ota::bar_middle $first]
}
ota::tie_to_bar bias_source_p drains
ota::tie_to_bar bias_cascode_p drains

# Vertical nets

puts "ota: routing the vertical nets"

# Run the folding nodes and the mirror and output nets on metal3
foreach {side fold_net} {left fold_left_y right fold_right_y} {
    set cascode_p cascode_p_$side
    set cascode_n cascode_n_$side
    set drain_x [ota::column [list [ota::span $cascode_p drains] [ota::span $cascode_n drains]] \
        $cascode_drain_y $mirror_track_y]
    ota::via2 $drain_x $cascode_drain_y
    ota::via2 $drain_x $mirror_track_y
    if {$side eq "left"} {
        ota::via2 $drain_x $bus_y
    }
    set pair_y [set $fold_net]
    set spans [list [ota::span $cascode_p sources] [list $pair_left $pair_right]]
    for {set k 1} {$k <= [llength $source_rows]} {incr k} {
        lappend spans [ota::span source_${side}_$k drains]
    }
    set fold_x [ota::column $spans [lindex $source_tracks end] $pair_y]
    foreach y $source_tracks {
        ota::via2 $fold_x $y
    }
    ota::via2 $fold_x $fold_track_y
    ota::via2 $fold_x $pair_y
}

# Run cascode_n_gate from its source device down to the centre bar
set gate_x [ota::column [list [ota::span bias_source_n drains] [list [lindex $center_bar 0] [lindex $center_bar 2]]] \
    $source_track_y $mirror_bar]
ota::via2 $gate_x $source_track_y
ota::stack $gate_x $mirror_bar

# Run bias_p and cascode_p_gate up the outer lanes
ota::via2 $left_lane $tail_track
foreach y $bias_p_ys {
    ota::stack $left_lane $y
}
ota::m3_line $left_lane $tail_track [lindex $bias_p_ys end]
set cascode_bar_y [expr {([lindex $cascode_bar 1] + [lindex $cascode_bar 3]) / 2.0}]
ota::via2 $right_lane $tail_track
ota::stack $right_lane $cascode_bar_y
ota::m3_line $right_lane $tail_track $cascode_bar_y

# Ports

puts "ota: labelling ports"

# Label each port on a drawn shape, in the schematic's order
set out_span [ota::span cascode_n_right drains]
set ports [list \
    inp metal2 [list -0.2 [expr {$inp_y - 0.2}] 0.2 [expr {$inp_y + 0.2}]] \
    inn metal1 [list -0.2 [lindex $inn_bar 1] 0.2 [lindex $inn_bar 3]] \
    out metal2 [list [lindex $out_span 0] [expr {$mirror_track_y - 0.2}] [lindex $out_span 1] [expr {$mirror_track_y + 0.2}]] \
    ibias metal1 $ibias_bar \
    vdd metal1 [list $x_min $vdd_rail $x_max $vdd_rail_top] \
    vss metal1 [list $x_min $lower_rail $x_max $lower_rail_top]]
set index 1
foreach {name layer area} $ports {
    lassign $area x1 y1 x2 y2
    box values [ota::um $x1] [ota::um $y1] [ota::um $x2] [ota::um $y2]
    label $name c $layer
    port make $index
    incr index
}

# Output

# Report the size and write the GDS
select top cell
set bounds [box values]
puts "ota: cell is [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] um wide and [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um high"
file mkdir build/gds
gds write build/gds/ota.gds
puts "ota: wrote build/gds/ota.gds"
quit -noprompt
