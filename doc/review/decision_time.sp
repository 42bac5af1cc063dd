* decision_time: wall time of decisions of count N on the schematic ctia and dac7 at tt, with trnoise on the pixel node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param count=1024
.param period={(count + 1) * 250n}
.include ../../build/cells/ota.spice
.include ../../build/cells/ctia.spice
.include ../../build/cells/dac7.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 dc 0.9
ibias vdd ibias dc 10u
iref vdd iref dc 10u
xdut pixel vref out rst rst_b ibias vdd vss ctia

* dac7 at +0
xdac code6 code5 code4 code3 code2 code1 code0 pixel iref vdd vss dac7
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* pixel node: both resistors, a residual near the edge, and a white and 1/f noise current on the 250 ns grid
xreference vdd pixel vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
xbolometer pixel 0 vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
iresidual 0 pixel dc 0.12u
inoise 0 pixel trnoise(5.5n 250n 1 2n)
cpixel pixel 0 2p
cload out 0 1p

* reset of 240 ns at the start of every decision
vrst rst 0 pulse(0 {vdd} 5n 1n 1n 234n {period})
vrst_b rst_b 0 pulse({vdd} 0 5n 1n 1n 234n {period})

.save v(out)
.tran 10n {2 * period} 0 50n

.control
run
rusage time
.endc
.end
