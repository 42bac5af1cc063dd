* ctia, extracted by Magic
.subckt ctia in vref out rst rst_b ibias vdd vss
X1 out__label7xt44 out__label7xt29 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 ibias ibias__label2xn332 22.8076
Rw1 ibias ibias__label2xn50 14.3223
Rw2 ibias ibias__label2xt0 13477.9
Cw0 ibias__label2xn171 in__label5xn212 3.96925e-17
Cw2 ibias__label2xn171 vss 6.50623e-15
.ends ctia
