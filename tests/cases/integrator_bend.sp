* integrator_bend: the ota as an integrator with ideal Ci, resistors and reset, for the budget's bound

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.9
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc 10u
xdut inp pixel out ibias vdd vss ota

* pixel node with both resistors, Ci in feedback and the comparator load
rreference vdd pixel 10k
rbolometer pixel 0 10k
cpixel pixel 0 2p
ci pixel out 8p
cload out 0 1p
iin 0 pixel dc 0

* reset across Ci for the first 250 ns, as a conductance of 10 mS that turns off in 1 ns
vreset reset 0 pulse(10m 0 250n 1n 1n 1 2)
breset pixel out i = v(reset) * v(pixel, out)

.control
op
let gm_input = @m.xdut.xinput_minus.msky130_fd_pr__nfet_01v8[gm]
print gm_input

* integrate each current for 250 ns after the reset
foreach current -16u -14u -12u -10u -8u -6u -4u -2u 0 2u 4u 6u 8u 10u 12u 14u 16u
  alter iin dc = $current
  tran 0.5n 500n
  meas tran released find v(out) at=252n
  meas tran final find v(out) at=500n
  let change = final - released
  echo step $current $&change
  destroy all
end
.endc
.end
