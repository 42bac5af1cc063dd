# Integrator layout

package require json
source [file join [file dirname [info script]] draw.tcl]

# Run the rest of this script inside a catch, so that an error stops Magic with status 1
if {![info exists draw::running]} {
    draw::run ctia [info script]
}

namespace eval ctia {}

# Layout choices

# Space the capacitor units as the kit's generator spaces an array
set ctia::unit_gap 1.2

# Size the wiring, in um
set ctia::bridge_width 0.52
set ctia::bus_width 0.5
set ctia::border_width 1.2

# Place the reset gate's column between the array and the amplifier
set ctia::out_offset 1.0
set ctia::device_offset 1.0
set ctia::device_rise 1.6
set ctia::tap_width 0.8
set ctia::tap_clearance 0.5
set ctia::amplifier_clearance 1.5

# Amplifier geometry

# Give the box of one of the amplifier's labels, in its own frame
proc ctia::label_box {name} {
    findlabel $name
    return [box values]
}

# Give the extent of a layer's paint inside an area of the loaded cell, or nothing
proc ctia::extent {layer x1 y1 x2 y2} {
    select clear
    box values [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    select area $layer
    set bounds {}
    if {[llength [lindex [what -list] 0]] > 0} {
        set bounds [select bbox]
    }
    select clear
    return $bounds
}

# Map a point of the amplifier into the cell, where it is placed mirrored
proc ctia::x {value} {
    variable ota_left
    variable ota_box
    return [expr {$ota_left + [lindex $ota_box 2] - $value}]
}

proc ctia::y {value} {
    variable ota_y
    return [expr {$ota_y + $value}]
}

# Capacitor array

# Give a unit's lower-left corner
proc ctia::unit_corner {column row} {
    variable pitch_x
    variable pitch_y
    return [list [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
}

# Give the middle of a unit's top plate
proc ctia::plate_middle {column row} {
    variable plate_offset
    lassign [unit_corner $column $row] x y
    return [list [expr {$x + [lindex $plate_offset 0]}] [expr {$y + [lindex $plate_offset 1]}]]
}

# Tell whether a place holds an active unit
proc ctia::active {column row} {
    variable actives
    return [expr {[lsearch -exact $actives [list $column $row]] >= 0}]
}

# Sizes

# Remove the last GDS first, so that a run that stops leaves none
file delete build/gds/ctia.gds

puts "ctia: reading sizes/ctia.json"
set sizes [draw::read_sizes sizes/ctia.json]

# Check every device that the cell draws
# The array draws one MIM unit for each count, and the netlist renderer refuses MIM fingers other than 1.
foreach {name model} {capacitor cap_mim_m3_1 reset_n nfet_01v8 reset_p pfet_01v8} {
    draw::check_device $sizes $name $model
}
set group [dict get $sizes devices capacitor group]
if {[dict get $sizes groups $group fingers] != 1} {
    draw::refuse groups.$group.fingers [dict get $sizes groups $group fingers] \
        "a cap_mim_m3_1 unit has no fingers, and the array draws one unit for each of devices.capacitor.count, so it needs 1"
}
foreach name {reset_n reset_p} {
    if {[dict get [draw::size $sizes $name] fingers] != 1} {
        draw::refuse {*}[draw::finger_field $sizes $name] "the reset gate is drawn with one finger of $name, so it needs exactly 1"
    }
}
set capacitor [draw::size $sizes capacitor]
set count [dict get $sizes devices capacitor count]
set rings [draw::count $sizes array dummy_ring]

# Amplifier

# Read the amplifier's GDS as it is, so that it is written out unchanged
puts "ctia: reading build/gds/ota.gds"
gds readonly true
gds read build/gds/ota.gds
load ota
units microns
select top cell
set ctia::ota_box [box values]
lassign $ctia::ota_box ota_x1 ota_y1 ota_x2 ota_y2

# Find where the level above reaches the amplifier's nets
# inn rises to metal3 at its label, out leaves its track through the via2 of a metal3 column
# (other columns only cross it), and the supplies are met at the ends of the lower rail and
# of the well straps.
lassign [ctia::label_box inn] x1 y1 x2 y2
set inn_x [expr {($x1 + $x2) / 2.0}]
set inn_y [expr {($y1 + $y2) / 2.0}]
set inp_track [ctia::extent metal2 $ota_x1 $y1 [expr {$inn_x - 1.0}] $y2]
if {$inp_track eq {}} {
    error "no inp track beside the inn stack"
}
set inp_x [expr {([lindex $inp_track 0] + [lindex $inp_track 2]) / 2.0}]
if {[ctia::extent metal3 [expr {$inp_x - 0.6}] [expr {$inn_y - 0.6}] [expr {$inp_x + 0.6}] [expr {$inn_y + 0.6}]] ne {}} {
    error "metal3 blocks the inp via at x = $inp_x"
}
lassign [ctia::label_box out] x1 y1 x2 y2
set out_y [expr {($y1 + $y2) / 2.0}]
set out_column [ctia::extent via2 $x1 $y1 $x2 $y2]
if {$out_column eq {}} {
    error "no via2 on the out track"
}
set out_x [expr {([lindex $out_column 0] + [lindex $out_column 2]) / 2.0}]
lassign [ctia::label_box ibias] x1 y1 x2 y2
set ibias_x [expr {($x1 + $x2) / 2.0}]
set ibias_y [expr {($y1 + $y2) / 2.0}]
lassign [ctia::label_box vss] x1 vss_y1 x2 vss_y2
set vss_end [lindex [ctia::extent metal1 $inn_x $vss_y1 $ota_x2 $vss_y2] 2]
lassign [ctia::label_box vdd] x1 y1 x2 y2
set strap_right [lindex [ctia::extent metal2 $inn_x $y1 $ota_x2 $y2] 2]
set strap_bottom [lindex [ctia::extent metal2 [expr {$strap_right - 0.3}] $inn_y [expr {$strap_right - 0.1}] $y2] 1]

# Capacitor units

puts "ctia: drawing $count capacitor units"
load ctia
units microns

# Plan the active block near square, the last row partly filled and centred
set columns [expr {int(ceil(sqrt($count)))}]
set rows [expr {int(ceil(double($count) / $columns))}]
set ctia::actives {}
for {set row 1} {$row <= $rows} {incr row} {
    set filled [expr {min($columns, $count - ($row - 1) * $columns)}]
    set first [expr {$rings + ($columns - $filled) / 2}]
    for {set k 0} {$k < $filled} {incr k} {
        lappend ctia::actives [list [expr {$first + $k}] [expr {$row - 1 + $rings}]]
    }
}
set places_x [expr {$columns + 2 * $rings}]
set places_y [expr {$rows + 2 * $rings}]
puts "ctia: $columns x $rows active places, [expr {$places_x * $places_y - $count}] dummies in $places_x x $places_y"

# Draw one unit to measure it, then the rest at the kit's array pitch
set model sky130::sky130_fd_pr__[dict get $capacitor model]
set w [dict get $capacitor w]
set l [dict get $capacitor l]
box values 0um 0um 0um 0um
magic::gencell $model unit_0_0 w $w l $l
set unit_cell [lindex [cellname list children ctia] 0]
select cell unit_0_0
lassign [box values] x1 y1 x2 y2
select clear
set unit_width [expr {$x2 - $x1}]
set unit_height [expr {$y2 - $y1}]
set ctia::pitch_x [expr {$unit_width + $ctia::unit_gap}]
set ctia::pitch_y [expr {$unit_height + $ctia::unit_gap}]
for {set column 0} {$column < $places_x} {incr column} {
    for {set row 0} {$row < $places_y} {incr row} {
        if {$column == 0 && $row == 0} {
            continue
        }
        lassign [ctia::unit_corner $column $row] x y
        box values [draw::um $x] [draw::um $y] [draw::um $x] [draw::um $y]
        magic::gencell $model unit_${column}_$row w $w l $l
    }
}

# Find the top plate and the bottom plate's metal4 strip inside a unit
load $unit_cell
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
set plate [ctia::extent mimcap $cell_x1 $cell_y1 $cell_x2 $cell_y2]
set strip [ctia::extent metal4 [lindex $plate 2] $cell_y1 $cell_x2 $cell_y2]
load ctia
set ctia::plate_offset [list \
    [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0 - $cell_x1}] \
    [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0 - $cell_y1}]]
set strip_offset [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0 - $cell_x1}]
set array_width [expr {$places_x * $ctia::pitch_x - $ctia::unit_gap}]
set array_height [expr {$places_y * $ctia::pitch_y - $ctia::unit_gap}]

# Bottom plates

puts "ctia: joining the bottom plates"

# Fill the gaps between units with metal3, so the bottom plates form one out plate
for {set column 1} {$column < $places_x} {incr column} {
    set x [expr {$column * $ctia::pitch_x}]
    draw::rect m3 [expr {$x - $ctia::unit_gap}] 0 $x $array_height
}
for {set row 1} {$row < $places_y} {incr row} {
    set y [expr {$row * $ctia::pitch_y}]
    draw::rect m3 0 [expr {$y - $ctia::unit_gap}] $array_width $y
}
draw::rect m3 $array_width 0 [expr {$array_width + $ctia::border_width}] $array_height

# Short each dummy's top plate to its own bottom plate strip
for {set column 0} {$column < $places_x} {incr column} {
    for {set row 0} {$row < $places_y} {incr row} {
        if {![ctia::active $column $row]} {
            lassign [ctia::plate_middle $column $row] x y
            set strip_x [expr {[lindex [ctia::unit_corner $column $row] 0] + $strip_offset}]
            draw::rect m4 $x [expr {$y - 0.5}] $strip_x [expr {$y + 0.5}]
        }
    }
}

# Top plates

puts "ctia: joining the top plates"

# Pick the row gap for the in bus that centres the amplifier on the array, inn on the bus
set ota_height [expr {$ota_y2 - $ota_y1}]
set target [expr {($array_height - $ota_height) / 2.0 - $ota_y1 + $inn_y}]
set best 1e9
for {set gap $rings} {$gap < $rings + $rows} {incr gap} {
    set y [expr {($gap - 1) * $ctia::pitch_y + $unit_height + $ctia::unit_gap / 2.0}]
    if {abs($y - $target) < $best} {
        set best [expr {abs($y - $target)}]
        set bus_gap $gap
        set bus_y $y
    }
}
set ctia::ota_y [expr {$bus_y - $inn_y}]

# Bridge each active top plate to the one above, or reach the bus from the rows beside it
foreach place $ctia::actives {
    lassign $place column row
    lassign [ctia::plate_middle $column $row] x y
    if {[ctia::active $column [expr {$row + 1}]]} {
        set above [lindex [ctia::plate_middle $column [expr {$row + 1}]] 1]
        draw::rect m4 [expr {$x - $ctia::bridge_width / 2.0}] $y [expr {$x + $ctia::bridge_width / 2.0}] $above
    }
    if {$row == $bus_gap - 1 || $row == $bus_gap} {
        draw::rect m4 [expr {$x - $ctia::bridge_width / 2.0}] $y [expr {$x + $ctia::bridge_width / 2.0}] $bus_y
    }
}
set bus_left [expr {[lindex [ctia::plate_middle $rings $rings] 0] - $ctia::bridge_width / 2.0}]

# Reset gate

puts "ctia: drawing the reset gate"

# Draw the gate's devices, nfet gate at the bottom and pfet gate at the top
foreach {name side} {reset_n bottom reset_p top} {
    set size [draw::size $sizes $name]
    draw::device $name [dict get $size model] [dict get $size w] [dict get $size l] [dict get $size fingers] $side
}

# Place both with their strips aligned, on either side of the in bus
set out_line [expr {$array_width + $ctia::border_width + $ctia::out_offset}]
set strip_x [expr {$out_line + $ctia::device_offset}]
foreach name {reset_n reset_p} {
    set inset [expr {$draw::well_margin([draw::get $name model]) + [draw::rule diff_surround] + [draw::rule contact_size] / 2.0}]
    if {$name eq "reset_n"} {
        set edge [expr {$bus_y - $ctia::device_rise - [draw::get $name w]}]
    } else {
        set edge [expr {$bus_y + $ctia::device_rise + [draw::get $name w]}]
    }
    draw::place $name [expr {$strip_x - $inset}] $edge
}

# Tie both in strips to the bus and raise them to metal4
foreach name {reset_n reset_p} {
    draw::tie $name sources $bus_y
}
set in_x [lindex [draw::get reset_n sources] 0]
draw::stack $in_x $bus_y
draw::via3 $in_x $bus_y

# Run both out strips to the out line on metal2
foreach name {reset_n reset_p} {
    set middle [expr {([draw::get $name diff_bottom] + [draw::get $name diff_top]) / 2.0}]
    draw::rect m1 [expr {$out_line - 0.13}] [expr {$middle - 0.2}] [lindex [draw::get $name drains] 0] [expr {$middle + 0.2}]
    draw::via1_pad $out_line $middle
    set ${name}_middle $middle
}

# Draw the substrate tap beside the nfet and the well tap beside the pfet
set ptap_x [expr {[draw::get reset_n right] + $ctia::tap_clearance}]
set ptap_bottom [expr {min([ctia::y $vss_y1], [draw::get reset_n bottom])}]
draw::tap_strip p $ptap_x $ptap_bottom [expr {$ptap_x + $ctia::tap_width}] [draw::get reset_n top]
set ntap_x [expr {[draw::get reset_p right] + $ctia::tap_clearance}]
set vdd_y [ctia::y [expr {$strap_bottom + $ctia::tap_width / 2.0}]]
set ntap_top [expr {max([draw::get reset_p top], $vdd_y + $ctia::tap_width / 2.0)}]
draw::tap_strip n $ntap_x [draw::get reset_p bottom] [expr {$ntap_x + $ctia::tap_width}] $ntap_top
draw::rect nwell [draw::get reset_p left] [expr {[draw::get reset_p bottom] - 0.25}] \
    [expr {$ntap_x + $ctia::tap_width + 0.25}] [expr {$ntap_top + 0.25}]
set gate_right [expr {$ntap_x + $ctia::tap_width + 0.25}]

# Amplifier placement

puts "ctia: placing the amplifier"

# Mirror the amplifier so that its out column faces the array
set ctia::ota_left [expr {$gate_right + $ctia::amplifier_clearance}]
box values 0um 0um 0um 0um
getcell ota
select cell ota_0
sideways
move to [draw::um $ctia::ota_left] [draw::um [ctia::y $ota_y1]]
select clear

# Supplies

puts "ctia: routing the supplies"

# Join the substrate tap to the amplifier's lower rail and the well tap to its well strap
draw::rect m1 $ptap_x [ctia::y $vss_y1] [ctia::x $vss_end] [ctia::y $vss_y2]
set ntap_y1 [expr {$vdd_y - $ctia::tap_width / 2.0}]
set ntap_y2 [expr {$vdd_y + $ctia::tap_width / 2.0}]
draw::via1_grid $ntap_x $ntap_y1 [expr {$ntap_x + $ctia::tap_width}] $ntap_y2
draw::rect m2 $ntap_x $ntap_y1 [ctia::x $strap_right] $ntap_y2

# Signal nets

puts "ctia: routing in, out and vref"

# Run the in bus from the array past the reset gate to the amplifier's inn stack
set inn_cell_x [ctia::x $inn_x]
draw::via3 $inn_cell_x $bus_y
draw::wire m4 $ctia::bus_width $bus_left $bus_y $inn_cell_x $bus_y

# Run out from the amplifier's column over the reset gate's out line to the array's border
set out_cell_y [ctia::y $out_y]
set out_top [expr {max($out_cell_y, $reset_p_middle)}]
draw::wire m2 0.4 $out_line $reset_n_middle $out_line $out_top
draw::via2 $out_line $out_cell_y
draw::via3 $out_line $out_cell_y
draw::via3 [ctia::x $out_x] $out_cell_y
set border_x [expr {$array_width + $ctia::border_width / 2.0}]
draw::via3 $border_x $out_cell_y
draw::wire m4 $ctia::bus_width $border_x $out_cell_y [ctia::x $out_x] $out_cell_y

# Raise vref from the inp track and run it out on the far side
set vref_x [ctia::x $inp_x]
draw::via2 $vref_x $bus_y
draw::via3 $vref_x $bus_y
set cell_right [ctia::x $ota_x1]
draw::wire m4 $ctia::bus_width $vref_x $bus_y $cell_right $bus_y

# Gates and bias

puts "ctia: routing rst, rst_b and ibias"

# Run the gates to the bottom and top edges on metal2
set floor [expr {min(0, [ctia::y $ota_y1] - 1.0)}]
set ceiling [expr {max($array_height, [ctia::y $ota_y2]) + 1.0}]
set gate_x [expr {$strip_x + [draw::pitch reset_n] / 2.0}]
set rst_bar [draw::bar reset_n 0.3 0.3]
set rst_y [expr {([lindex $rst_bar 1] + [lindex $rst_bar 3]) / 2.0}]
draw::via1_pad $gate_x $rst_y
draw::rect m2 [expr {$gate_x - 0.2}] $floor [expr {$gate_x + 0.2}] $rst_y
set rst_b_bar [draw::bar reset_p 0.3 0.3]
set rst_b_y [expr {([lindex $rst_b_bar 1] + [lindex $rst_b_bar 3]) / 2.0}]
draw::via1_pad $gate_x $rst_b_y
draw::rect m2 [expr {$gate_x - 0.2}] $rst_b_y [expr {$gate_x + 0.2}] $ceiling

# Run ibias from the amplifier's bias bar to the bottom edge
set ibias_cell_x [ctia::x $ibias_x]
set ibias_cell_y [ctia::y $ibias_y]
draw::via1_pad $ibias_cell_x $ibias_cell_y
draw::rect m2 [expr {$ibias_cell_x - 0.2}] $floor [expr {$ibias_cell_x + 0.2}] $ibias_cell_y

# Ports

puts "ctia: labelling ports"

# Label each port on a drawn shape, in the schematic's order
set half [expr {$ctia::bus_width / 2.0}]
set ports [list \
    in metal4 [list [expr {$array_width}] [expr {$bus_y - $half}] [expr {$array_width + $ctia::border_width}] [expr {$bus_y + $half}]] \
    vref metal4 [list [expr {$cell_right - 0.5}] [expr {$bus_y - $half}] $cell_right [expr {$bus_y + $half}]] \
    out metal4 [list [expr {$border_x + 0.5}] [expr {$out_cell_y - $half}] [expr {$border_x + 1.0}] [expr {$out_cell_y + $half}]] \
    rst metal2 [list [expr {$gate_x - 0.2}] $floor [expr {$gate_x + 0.2}] [expr {$floor + 0.4}]] \
    rst_b metal2 [list [expr {$gate_x - 0.2}] [expr {$ceiling - 0.4}] [expr {$gate_x + 0.2}] $ceiling] \
    ibias metal2 [list [expr {$ibias_cell_x - 0.2}] $floor [expr {$ibias_cell_x + 0.2}] [expr {$floor + 0.4}]] \
    vdd metal2 [list $ntap_x $ntap_y1 [expr {$ntap_x + $ctia::tap_width}] $ntap_y2] \
    vss metal1 [list $ptap_x [ctia::y $vss_y1] [expr {$ptap_x + $ctia::tap_width}] [ctia::y $vss_y2]]]
draw::ports $ports

# Output

# Report the size and write the GDS
draw::write ctia
quit -noprompt
