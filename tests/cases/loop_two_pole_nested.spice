* loop_two_pole_nested: loop_two_pole with its first stage in a subcircuit of its own, for tests of loop_gain.py

.subckt first_stage gate drain supply ground
m1 drain gate ground ground square w=10u l=1u
rfirst supply drain 10k
cfirst drain ground 0.1p
.model square nmos level=1 vto=0.5 kp=100u cgso=1e-7
.ends first_stage

.subckt ctia in vref out rst rst_b ibias vdd vss
xfirst in first vdd vss first_stage
gsecond vss out first vref 1m
rsecond out vss 1meg
csecond out vss 1p
ci out in 4p
.ends ctia
