# One MIM unit extracted alone

# Run from an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mim_unit_extraction.tcl
# unit_flat.spice then holds the device and the capacitance that Magic adds between its plates.

# Draw one 10 x 10 um unit with the kit's generator
load unit
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_capacitor w 10 l 10

# Extract it flat
load unit
select top cell
flatten unit_flat
load unit_flat
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
