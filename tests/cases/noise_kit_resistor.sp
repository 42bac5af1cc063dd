* noise_kit_resistor: current noise of two kit resistors on a 0.9 V node, and of two ideal ones
.lib MODELS tt
.temp 27
vdd vdd 0 1.8
xtop vdd kit vdd sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
xbottom kit 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
ikit 0 kit dc 0 ac 1
rtop vdd ideal 11029.75
rbottom ideal 0 11029.75
iideal 0 ideal dc 0 ac 1
.control
noise v(kit) ikit lin 2 1k 2k
setplot noise1
let kit_density = inoise_spectrum[0] ^ 2
print kit_density
noise v(ideal) iideal lin 2 1k 2k
setplot noise3
let ideal_density = inoise_spectrum[0] ^ 2
print ideal_density
.endc
.end
