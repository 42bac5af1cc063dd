* loop_surroundings: ideal surroundings of the planted loop cells, for tests of loop_gain.py

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 dc 0.9
ibias vdd ibias dc 10u
xdut pixel vref out rst rst_b ibias vdd vss ctia

* pixel node held at 0.9 V through 1 Tohm, with 2 pF, and 1 pF on out
vhold hold 0 dc 0.9
rhold hold pixel 1e12
cpixel pixel 0 2p
cload out 0 1p
vrst rst 0 0
vrst_b rst_b 0 {vdd}
.end
