* ctia_ideal: an integrator of ideal elements with a known bend, for tests of ctia_transfer

.subckt ctia in vref out rst rst_b ibias vdd vss
.param square=0 cube=0 feedthrough=0

* amplifier of very high gain, so the pixel node stays at vref and every charge reaches Ci
eamplifier inner 0 vref in 1e7

* Ci of 6.8 pF, reset by 10 mS that opens as rst falls from 1.8 V to 1.7 V
ccapacitor in inner 6.8p
breset in inner i = 10m * min(max((v(rst) - 1.7) / 0.1, 0), 1) * v(in, inner)

* gate feedthrough of the reset edge into the pixel node
cfeedthrough rst in {feedthrough + 1e-18}

* output of V + square V^2 + cube V^3 below vref, where V is the voltage across Ci
boutput out 0 v = v(vref) - (v(in, inner) + square * v(in, inner) ^ 2 + cube * v(in, inner) ^ 3)

* bias pin load
rbias ibias vss 100k
.ends ctia
