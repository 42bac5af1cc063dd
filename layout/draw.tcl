# Shared layout helpers

namespace eval draw {
    variable placed [dict create]
    variable columns {}
    variable sizes_path {}
}

# Running

# Run a generator's script inside a catch, so that any error stops Magic with one line and status 1
# Magic reports an error in the script that it was started with and then exits with status 0.
proc draw::run {cell script} {
    variable running 1
    if {[catch {uplevel #0 [list source $script]} message]} {
        puts "$cell: error: [string map {"\n" " "} $message]"
        exit 1
    }
    exit 0
}

# Wiring

# Size the wiring, in um
set draw::bar_height 0.4
set draw::track_width 0.4
set draw::track_pitch 0.5
set draw::pad_width 0.5
set draw::m3_pitch 0.8

# Generator geometry

# The kit's nfet generator takes its gate contact distance from the rule set, the pfet generator
# overrides it with 0.32 um and paints its own n-well 0.18 um around the diffusion and gate.
set draw::gate_contact(nfet_01v8) [dict get $::sky130::ruleset gate_to_polycont]
set draw::gate_contact(pfet_01v8) 0.32
set draw::well_margin(nfet_01v8) 0
set draw::well_margin(pfet_01v8) [dict get $::sky130::ruleset sub_surround]

# Metal1 over a contact strip or gate pad reaches 0.03 um past its 0.17 um contacts
set draw::metal_half [expr {[dict get $::sky130::ruleset contact_size] / 2.0 + 0.03}]

# Units

# Read a rule of the kit's generator
proc draw::rule {name} {
    return [dict get $::sky130::ruleset $name]
}

# Round to the 5 nm grid
proc draw::on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Write a length for Magic
proc draw::um {value} {
    return [format %.3fum [on_grid $value]]
}

# Painting

# Paint a rectangle given by two corners
proc draw::rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# Put a via1 on metal1
# A contact strip is narrower than the via, so metal1 runs 0.06 um past the via along the strip.
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Fill an overlap of metal1 and metal2 with via1s
proc draw::via1_grid {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.2}]} {$x <= $x2 - 0.2 + 0.001} {set x [expr {$x + 0.4}]} {
        for {set y [expr {$y1 + 0.2}]} {$y <= $y2 - 0.2 + 0.001} {set y [expr {$y + 0.4}]} {
            via1 $x $y
        }
    }
}

# Put a via1 with a metal2 pad
proc draw::via1_pad {x y} {
    variable pad_width
    set half [expr {$pad_width / 2.0}]
    via1 $x $y
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Put a via2 with its metal3 cover
proc draw::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Stack vias from metal1 up to metal3
proc draw::stack {x y} {
    variable pad_width
    set half [expr {$pad_width / 2.0}]
    via1 $x $y
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via2 $x $y
}

# Draw a metal2 track past its end vias
proc draw::track {y x1 x2 {width {}}} {
    variable track_width
    if {$width eq {}} {
        set width $track_width
    }
    set half [expr {$width / 2.0}]
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
}

# Draw a metal3 line past its end vias
proc draw::m3_line {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Put a via3 with metal3 and metal4 covers
# The metal3 cover alone meets the minimum metal3 area, so a via3 may land on a lone via2.
proc draw::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a straight wire of a given width between two points, past both ends by half its width
proc draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a substrate or well tap strip with metal1 over its whole width
proc draw::tap_strip {kind x1 y1 x2 y2} {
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

# Read a sizes file
proc draw::read_sizes {path} {
    variable sizes_path $path
    if {[catch {open $path} file]} {
        error "$path: cannot read ($file)"
    }
    set text [read $file]
    close $file
    if {[catch {json::json2dict $text} sizes] || [catch {dict size $sizes}]} {
        error "$path: not a JSON object"
    }

    # Refuse a number written as a string, since the netlist renderer refuses it too
    # The JSON reader gives both as the same Tcl value.
    if {[regexp {"(count|fingers|w|l|dummy_ring)"\s*:\s*"([^"]*)"} $text -> key value]} {
        error "$path: \"$key\" is \"$value\", a string, not a number"
    }
    return $sizes
}

# Stop on a sizes field that cannot be drawn, naming the field
proc draw::refuse {field value reason} {
    variable sizes_path
    error "$sizes_path $field = $value: $reason"
}

# Read a sizes field by its path of keys, stopping when it is missing
proc draw::field {sizes args} {
    variable sizes_path
    set path {}
    foreach key $args {
        lappend path $key
        if {[catch {dict exists $sizes {*}$path} found] || !$found} {
            error "$sizes_path [join $path .] is missing"
        }
    }
    return [dict get $sizes {*}$args]
}

# Read a whole number of 1 or more
proc draw::count {sizes args} {
    set value [field $sizes {*}$args]
    if {![string is integer -strict $value] || $value < 1} {
        refuse [join $args .] $value "not a whole number of 1 or more"
    }
    return $value
}

# Read a number within the kit generator's range
proc draw::length {sizes least most args} {
    set value [field $sizes {*}$args]
    if {![string is double -strict $value]} {
        refuse [join $args .] $value "not a number"
    }
    if {$value < $least || ($most ne {} && $value > $most)} {
        set range [expr {$most eq {} ? "$least um or more" : "$least um to $most um"}]
        refuse [join $args .] $value "the kit's generator draws $range"
    }
    return $value
}

# Check every field of a device that the generators read, and the model that its row needs
proc draw::check_device {sizes device model} {
    count $sizes devices $device count
    set group [field $sizes devices $device group]
    if {![dict exists $sizes groups $group]} {
        refuse devices.$device.group $group "no such group"
    }
    set drawn [field $sizes groups $group model]
    if {$drawn ne $model} {
        refuse groups.$group.model $drawn "$device is drawn as $model"
    }
    count $sizes groups $group fingers
    if {$model eq "cap_mim_m3_1"} {
        set least 2.0
        set most 30.0
    } else {
        set least [expr {[dict get [sky130::sky130_fd_pr__${model}_defaults] wmin] + 0}]
        set most {}
    }
    length $sizes $least $most groups $group w
    if {$model ne "cap_mim_m3_1"} {
        set least [expr {[dict get [sky130::sky130_fd_pr__${model}_defaults] lmin] + 0}]
    }
    length $sizes $least $most groups $group l
}

# Name the field that sets a device's finger count, for a message about that count
# The count is named unless the group has several fingers and the count is 1.
proc draw::finger_field {sizes device} {
    set group [dict get $sizes devices $device group]
    set count [dict get $sizes devices $device count]
    set fingers [dict get $sizes groups $group fingers]
    if {$fingers > 1 && $count == 1} {
        return [list groups.$group.fingers $fingers]
    }
    return [list devices.$device.count $count]
}

# Check that a device drawn against another has its group and count
proc draw::check_match {sizes left right reason} {
    foreach key {group count} {
        set want [dict get $sizes devices $left $key]
        set have [dict get $sizes devices $right $key]
        if {$have ne $want} {
            refuse devices.$right.$key $have "$reason, so it needs the $key of $left ($want)"
        }
    }
}

# Look up a device's model, w, l and fingers in the sizes
proc draw::size {sizes device} {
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
proc draw::device {name model w l fingers gate_side {mirrored 0}} {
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

# Number a device's strips from a source, so that an even finger count ends on sources
proc draw::source_ends {name} {
    variable placed
    dict set placed $name source_ends 1
}

# Give the strip pitch of a device
proc draw::pitch {name} {
    variable placed
    return [expr {[dict get $placed $name l] + 2 * [rule gate_to_diffcont]}]
}

# Give the box width of a device that the strip positions assume
proc draw::box_width {model l fingers} {
    variable well_margin
    set inset [expr {[rule diff_surround] + [rule contact_size] / 2.0}]
    return [expr {$fingers * ($l + 2 * [rule gate_to_diffcont]) + 2 * $inset + 2 * $well_margin($model)}]
}

# Compare the drawn width with the one that the strip positions assume
proc draw::check_width {name} {
    variable placed
    set entry [dict get $placed $name]
    set expected [box_width [dict get $entry model] [dict get $entry l] [dict get $entry fingers]]
    if {abs($expected - [dict get $entry width]) > 0.006} {
        error "$name: generator drew [dict get $entry width] um wide, expected $expected um"
    }
}

# Give a device's box size
proc draw::width {name} {
    variable placed
    return [dict get $placed $name width]
}

proc draw::height {name} {
    variable placed
    return [dict get $placed $name height]
}

# Give the distance from the box to the diffusion, on the side away from the gate contacts
proc draw::far_inset {name} {
    variable placed
    variable well_margin
    return [expr {[rule gate_extension] + $well_margin([dict get $placed $name model])}]
}

# Place a device by its gate-side diffusion edge
proc draw::place {name left edge} {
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
proc draw::measure {name} {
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
    if {[dict exists $entry source_ends]} {
        lassign [list $sources $drains] drains sources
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
proc draw::get {name key} {
    variable placed
    return [dict get $placed $name $key]
}

# Give the middle of a device's gate bar
proc draw::bar_middle {name} {
    lassign [get $name bar] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Routing within devices

# Run a device's strips of one kind on to a rail
proc draw::tie {name kind to {half {}}} {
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
proc draw::tie_to_bar {name kind} {
    lassign [get $name bar] x1 y1 x2 y2
    set half [expr {[rule gate_to_diffcont] + [rule poly_surround] - 0.06}]
    if {$y1 > [get $name diff_top]} {
        tie $name $kind $y2 $half
    } else {
        tie $name $kind $y1 $half
    }
}

# Draw one gate bar over the gate contacts of several devices
proc draw::bar {names {extra_left 0} {extra_right 0}} {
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

# Draw one gate bar along a row, bridged on metal2 over its dummies, optionally from or to a given x
# A dummy's gate is tied off, so the bar stops 0.2 um short of the dummy's box on each side.
proc draw::bar_over {names dummies {from {}} {to {}}} {
    set pieces {}
    set current {}
    set waiting {}
    if {$from ne {}} {
        set current [list $from $from]
    }
    foreach name $names {
        lassign [get $name bar] x1 bottom x2 top
        if {[lsearch -exact $dummies $name] >= 0} {
            if {$current ne {}} {
                set waiting $current
                set current {}
                set gap_left [get $name left]
            }
            set gap_right [get $name right]
            continue
        }
        if {$waiting ne {}} {
            lappend pieces [list [lindex $waiting 0] [expr {$gap_left - 0.2}]]
            set waiting {}
            set current [list [expr {$gap_right + 0.2}] $x2]
        } elseif {$current eq {}} {
            set current [list $x1 $x2]
        } else {
            lset current 1 $x2
        }
    }
    if {$to ne {} && $waiting ne {}} {
        lappend pieces [list [lindex $waiting 0] [expr {$gap_left - 0.2}]]
        set current [list [expr {$gap_right + 0.2}] $to]
    } elseif {$to ne {}} {
        lset current 1 $to
    } elseif {$waiting ne {}} {
        set current $waiting
    }
    lappend pieces $current

    # Paint the pieces and join each to the next over the dummies between them
    set y [expr {($bottom + $top) / 2.0}]
    set previous {}
    foreach piece $pieces {
        lassign $piece x1 x2
        rect m1 $x1 $bottom $x2 $top
        if {$previous ne {}} {
            set left [expr {$previous - 0.13}]
            set right [expr {$x1 + 0.13}]
            via1 $left $y
            via1 $right $y
            track $y $left $right
        }
        set previous $x2
    }
    return [list [lindex $pieces 0 0] $bottom [lindex $pieces end 1] $top]
}

# Put vias from a device's strips of one kind onto a metal2 track
proc draw::strips_to_track {name kind y} {
    foreach x [get $name $kind] {
        via1 $x $y
    }
}

# Give the leftmost and rightmost strip of one kind over one or more devices
proc draw::span {names kind} {
    set xs {}
    foreach name $names {
        lappend xs {*}[get $name $kind]
    }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# Keep later metal3 columns a pitch clear of metal3 that the cell or the level above puts at x
proc draw::reserve {x y1 y2} {
    variable columns
    lappend columns [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# Run a metal3 column through every span
# It takes the free place nearest the given x, or else the middle of the spans' overlap, clear
# of the earlier columns that share its height.
proc draw::column {spans y1 y2 {prefer {}}} {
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
    if {$prefer ne {} && $prefer >= $low && $prefer <= $high} {
        set middle [on_grid $prefer]
    }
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
proc draw::row {names edge gap} {
    set left [expr {-[row_width $names $gap] / 2.0}]
    foreach name $names {
        place $name $left $edge
        set left [expr {$left + [width $name] + $gap}]
    }
}

# Give the width of a row of drawn devices
proc draw::row_width {names gap} {
    set total [expr {$gap * ([llength $names] - 1)}]
    foreach name $names {
        set total [expr {$total + [width $name]}]
    }
    return $total
}

# Pick the least or greatest of one value over devices
proc draw::extent {names key pick} {
    set values {}
    foreach name $names {
        lappend values [get $name $key]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# Space metal2 tracks evenly inside the diffusion common to some devices, top first
proc draw::tracks {names count} {
    variable track_pitch
    set bottom [extent $names diff_bottom max]
    set top [extent $names diff_top min]
    set step [expr {($top - $bottom) / ($count + 1.0)}]
    if {$step < $track_pitch - 1e-6} {
        error "devices $names are too narrow for $count tracks"
    }
    set ys {}
    for {set k $count} {$k >= 1} {incr k -1} {
        lappend ys [on_grid [expr {$bottom + $k * $step}]]
    }
    return $ys
}

# Give the width of tracks at these heights, narrowed to keep 0.2 um between neighbours
proc draw::track_width_for {ys} {
    variable track_width
    set width $track_width
    for {set k 1} {$k < [llength $ys]} {incr k} {
        set gap [expr {abs([lindex $ys $k] - [lindex $ys [expr {$k - 1}]])}]
        set width [expr {min($width, [on_grid [expr {$gap - 0.2}]])}]
    }
    return $width
}

# Output

# Label the ports on metal, numbered in order
proc draw::ports {ports} {
    set index 1
    foreach {name layer area} $ports {
        lassign $area x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        incr index
    }
}

# Report the top cell's size and write its GDS
proc draw::write {cell} {
    select top cell
    set bounds [box values]
    set width [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
    set height [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    puts "$cell: cell is $width um wide and $height um high"

    # Write under another name and rename, so that a stopped write leaves no GDS
    file mkdir build/gds
    gds write build/gds/$cell.part.gds
    file rename -force build/gds/$cell.part.gds build/gds/$cell.gds
    puts "$cell: wrote build/gds/$cell.gds"
}
