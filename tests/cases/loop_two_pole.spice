* loop_two_pole: a two-pole gm-C integrator of ideal elements with a known loop gain, for tests of loop_gain.py

.subckt ctia in vref out rst rst_b ibias vdd vss

* first stage: square-law nfet at 0.9 V, 80 uA and 0.4 mS, with 1 pF of gate overlap to its source
m1 first in vss vss square w=10u l=1u
rfirst vdd first 10k
cfirst first vss 0.1p

* second stage: 1 mS into 1 Mohm and 1 pF
gsecond vss out first vref 1m
rsecond out vss 1meg
csecond out vss 1p

* Ci
ci out in 4p

.model square nmos level=1 vto=0.5 kp=100u cgso=1e-7
.ends ctia
