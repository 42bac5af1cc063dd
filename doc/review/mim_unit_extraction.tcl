# One MIM unit extracted five ways

# Run from an empty folder, as doc/review/mim_unit_terms.py does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mim_unit_extraction.tcl
# CASE.spice then holds each case's capacitance, the top plate's net named top and the bottom
# plate's net bottom. shapes.txt gives the unit's shapes in um.

units microns

# Give the bounding box of a layer's paint inside an area of the loaded cell, or nothing
proc extent {layer area} {
    select clear
    box values {*}[lmap value $area {format %.3fum $value}]
    select area $layer
    set bounds {}
    if {[llength [lindex [what -list] 0]] > 0} {
        set bounds [select bbox]
    }
    select clear
    return $bounds
}

# Paint a layer over a box in um
proc paint_box {layer area} {
    box values {*}[lmap value $area {format %.3fum $value}]
    paint $layer
}

# Label a net at a point in um
proc label_net {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Extract the loaded cell flat into CELL.spice
proc extract_case {name} {
    puts "mim_unit_extraction: extracting $name"
    load $name
    extract all
    ext2spice cthresh 0
    ext2spice
}

# Draw one 10 x 10 um unit with the kit's generator, as layout/ctia.tcl does
load unit
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_capacitor w 10 l 10
select top cell
flatten as_drawn
flatten no_capm

# Measure the unit
load as_drawn
select top cell
set cell [select bbox]
set capm [extent mimcap $cell]
set pad [extent metal4 $capm]
set strap [extent metal4 [list [lindex $capm 2] [lindex $cell 1] [lindex $cell 2] [lindex $cell 3]]]
set via [extent via3 $cell]
set plate [extent metal3 $cell]
set shapes [open shapes.txt w]
foreach {name area} [list cell $cell capm $capm pad $pad strap $strap via3 $via metal3 $plate] {
    if {$area eq {}} {
        error "no $name in the kit's unit"
    }
    puts $shapes "$name [join [lmap value $area {format %.3f $value}]]"
}
close $shapes

# Name the nets on paint that every case holds, metal3 between the pad and the strap
set bottom_x [expr {([lindex $pad 2] + [lindex $strap 0]) / 2.0}]
set middle_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
set pad_x [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
set strap_x [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]

# Case as drawn
label_net top metal4 $pad_x $middle_y
label_net bottom metal3 $bottom_x $middle_y

# Case with capm and its contact erased and the pad painted back as metal4
# Erasing capm takes its contact with it, because the contact holds capm.
load no_capm
box values {*}[lmap value $capm {format %.3fum $value}]
erase mimcc
erase mimcap
paint_box metal4 $pad
if {[extent mimcap $cell] ne {} || [extent mimcc $cell] ne {}} {
    error "capm is left in no_capm"
}
label_net top metal4 $pad_x $middle_y
label_net bottom metal3 $bottom_x $middle_y

# Case of bare metal, the same shapes drawn without capm
load bare
paint_box metal3 $plate
paint_box metal4 $pad
paint_box metal4 $strap
paint_box via3 $via
label_net top metal4 $pad_x $middle_y
label_net bottom metal3 $bottom_x $middle_y

# Case of the pad and the strap alone, with no metal3 under them
load bars
paint_box metal4 $pad
paint_box metal4 $strap
label_net top metal4 $pad_x $middle_y
label_net bottom metal4 $strap_x $middle_y

# Case of the pad over metal3 of its own footprint, which has no edge over metal3
load footprint
paint_box metal3 $pad
paint_box metal4 $pad
label_net top metal4 $pad_x $middle_y
label_net bottom metal3 [expr {[lindex $pad 0] + 0.1}] [expr {[lindex $pad 1] + 0.1}]

# Extract every case
foreach name {as_drawn no_capm bare bars footprint} {
    extract_case $name
}
quit -noprompt
