* ctia_transfer: integrator transfer from -16 uA to +16 uA, 250 ns after each 250 ns reset

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 dc 0.9
ibias vdd ibias dc 10u
xdut pixel vref out rst rst_b ibias vdd vss ctia

* pixel node: blind reference from vdd, bolometer to vss, both res_xhigh_po at the budget's size
vreference vdd reference_top dc 0
xreference reference_top pixel vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
xbolometer pixel bolometer_bottom vss sky130_fd_pr__res_xhigh_po w=5.73 l=31.2
vbolometer bolometer_bottom 0 dc 0

* bolometer line and DAC output on the pixel node, comparator input on out
cpixel pixel 0 2p
cload out 0 1p

* one current per 500 ns cycle, stepped at the start of each reset
iin 0 pixel pwl(0 -16u
+ 500n -16u 501n -14u 1000n -14u 1001n -12u 1500n -12u 1501n -10u 2000n -10u 2001n -8u
+ 2500n -8u 2501n -6u 3000n -6u 3001n -4u 3500n -4u 3501n -2u 4000n -2u 4001n 0
+ 4500n 0 4501n 2u 5000n 2u 5001n 4u 5500n 4u 5501n 6u 6000n 6u 6001n 8u
+ 6500n 8u 6501n 10u 7000n 10u 7001n 12u 7500n 12u 7501n 14u 8000n 14u 8001n 16u)

* reset for the first 250 ns of every cycle
vrst rst 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vrst_b rst_b 0 pulse({vdd} 0 0 1n 1n 249n 500n)

.control
tran 0.5n 8.5u

* collect per cycle in a plot of their own
setplot new
set results = $curplot
let final = vector(17)
let level = vector(17)
let lost = vector(17)
let move = vector(17)
setplot tran1

* final output, reset level, charge lost to both resistors and the pixel's move in each cycle
let leak = i(vbolometer) - i(vreference)
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let released = $cycle * 500n + 250n
  let ended = $cycle * 500n + 500n
  meas tran out_released find v(out) at=$&released
  meas tran out_final find v(out) at=$&ended
  meas tran charge_lost integ leak from=$&released to=$&ended
  meas tran pixel_released find v(pixel) at=$&released
  meas tran pixel_final find v(pixel) at=$&ended
  let {$results}.final[$cycle] = out_final
  let {$results}.level[$cycle] = out_released
  let {$results}.lost[$cycle] = charge_lost
  let {$results}.move[$cycle] = pixel_final - pixel_released
end

* the release step with no current (cycle 8), from before the edge to 10 ns after it
meas tran step_before find v(out) at=4249n
meas tran step_after find v(out) at=4260n
let step = step_after - step_before

* best straight line through the final outputs, currents as in the source above
setplot $results
compose current start=-16u stop=16u step=2u
let current_mean = mean(current)
let final_mean = mean(final)
let slope = mean((current - current_mean) * (final - final_mean)) / mean((current - current_mean) ^ 2)
let deviation = final - final_mean - slope * (current - current_mean)
let nonlinearity_pct = 100 * vecmax(abs(deviation)) / 1.0
let gain_mv_per_ua = slope * 1e-3
let span_v = vecmax(final) - vecmin(final)

* the same for the change since the release, which the comparator and the ADC see
let change = final - level
let change_mean = mean(change)
let change_slope = mean((current - current_mean) * (change - change_mean)) / mean((current - current_mean) ^ 2)
let change_deviation = change - change_mean - change_slope * (current - current_mean)
let release_nonlinearity_pct = 100 * vecmax(abs(change_deviation)) / 1.0

* fraction of the input charge that reaches Ci, from the charge balance of the pixel node
let stored = current * 250n - lost - 2p * move
let k = (stored[16] - stored[0]) / ((current[16] - current[0]) * 250n)
let reset_step_mv = 1000 * tran1.step
print nonlinearity_pct release_nonlinearity_pct gain_mv_per_ua k span_v reset_step_mv
print current final level deviation
.endc
.end
