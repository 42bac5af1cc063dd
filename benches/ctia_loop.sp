* ctia_loop: loop gain of the integrator, broken inside ctia at the gates of its pixel node

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 dc 0.9
ibias vdd ibias dc 10u
xdut pixel vref out rst rst_b ibias vdd vss ctia

* pixel node: blind reference from vdd, bolometer to vss, both res_xhigh_po at the budget's size
xreference vdd pixel vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
xbolometer pixel vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2

* bolometer line and DAC output on the pixel node, comparator input on out
cpixel pixel 0 2p
cload out 0 1p

* reset open
vrst rst 0 0
vrst_b rst_b 0 {vdd}

* hold out at the pixel level for the operating point, as the reset leaves it
* The inductor is a short at DC and open at the loop's frequencies (6 Gohm at 1 kHz).
lhold out pixel 1meg
.end
