* dac_settling: charge of the 250 ns to 500 ns window after nine code steps, against each step's final current

vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref dc 10u
vout out 0 dc 0.9
xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7

* sign and magnitude before and after the step, each from its own source, so -0 and +0 are two codes
* The edge source is 0 at time 0 and 1 in dc, so each transient starts from the operating point at
* the first code, and op solves the second.
vfirst_sign first_sign 0 dc 0
vfirst_magnitude first_magnitude 0 dc 0
vsecond_sign second_sign 0 dc 0
vsecond_magnitude second_magnitude 0 dc 0
vedge edge 0 dc 1 pwl(0 0 1n 1)
.func bit(magnitude, weight) {floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight))}
bcode6 code6 0 v = v(vdd) * (v(first_sign) + (v(second_sign) - v(first_sign)) * v(edge))
bcode5 code5 0 v = v(vdd) * (bit(v(first_magnitude), 32) + (bit(v(second_magnitude), 32) - bit(v(first_magnitude), 32)) * v(edge))
bcode4 code4 0 v = v(vdd) * (bit(v(first_magnitude), 16) + (bit(v(second_magnitude), 16) - bit(v(first_magnitude), 16)) * v(edge))
bcode3 code3 0 v = v(vdd) * (bit(v(first_magnitude), 8) + (bit(v(second_magnitude), 8) - bit(v(first_magnitude), 8)) * v(edge))
bcode2 code2 0 v = v(vdd) * (bit(v(first_magnitude), 4) + (bit(v(second_magnitude), 4) - bit(v(first_magnitude), 4)) * v(edge))
bcode1 code1 0 v = v(vdd) * (bit(v(first_magnitude), 2) + (bit(v(second_magnitude), 2) - bit(v(first_magnitude), 2)) * v(edge))
bcode0 code0 0 v = v(vdd) * (bit(v(first_magnitude), 1) + (bit(v(second_magnitude), 1) - bit(v(first_magnitude), 1)) * v(edge))

.control
* keep only the output current, and skip the node listing of each transient's operating point
save i(vout)
option noinit

* integrate with Gear at reltol=2e-5, since the trapezoidal rule at the default reltol leaves dac7's
* output current alternating from step to step, which read +1 to -1 at tt as 0.0056 against 0.016
option method=gear reltol=2e-5

* steps as sign (1 sources, 0 sinks) and magnitude: -0 to +1, -0 to -1, +1 to -1, +3 to +4, -3 to -4,
* -0 to +0, -0 to +63, -0 to -63 and +63 to -63
setplot new
set results = $curplot
compose first_signs values 0 0 1 1 0 0 0 0 1
compose first_magnitudes values 0 0 1 3 3 0 0 0 63
compose second_signs values 1 0 0 1 0 1 1 0 0
compose second_magnitudes values 1 1 1 4 4 0 63 63 63
let error = vector(9)
let final = vector(9)
let lsb = 16u / 63

* run each step, the final current first
* A maximum step of 0.5 ns holds every figure of dac7's schematic within 2.5 % of runs at 0.125 ns and
* reltol=1e-5 (tt, ff_hot). A step of 1 ns moves +1 to -1 by 4.9 % at tt.
foreach index 0 1 2 3 4 5 6 7 8
  let first_sign = {$results}.first_signs[$index]
  let first_magnitude = {$results}.first_magnitudes[$index]
  let second_sign = {$results}.second_signs[$index]
  let second_magnitude = {$results}.second_magnitudes[$index]
  alter vfirst_sign dc = $&first_sign
  alter vfirst_magnitude dc = $&first_magnitude
  alter vsecond_sign dc = $&second_sign
  alter vsecond_magnitude dc = $&second_magnitude
  op
  let {$results}.final[$index] = i(vout)
  tran 0.5n 505n 0 0.5n
  meas tran window_charge integ i(vout) from=250n to=500n
  let {$results}.error[$index] = abs(window_charge - {$results}.final[$index] * 250n) / ({$results}.lsb * 250n)
end

* figures in nominal LSB x 250 ns
setplot $results
let settling_minus0_to_plus1_lsb = error[0]
let settling_minus0_to_minus1_lsb = error[1]
let settling_plus1_to_minus1_lsb = error[2]
let settling_plus3_to_plus4_lsb = error[3]
let settling_minus3_to_minus4_lsb = error[4]
let settling_minus0_to_plus0_lsb = error[5]
let settling_minus0_to_plus63_lsb = error[6]
let settling_minus0_to_minus63_lsb = error[7]
let settling_plus63_to_minus63_lsb = error[8]
let settling_error_lsb = vecmax(error)
print settling_minus0_to_plus1_lsb settling_minus0_to_minus1_lsb settling_plus1_to_minus1_lsb
print settling_plus3_to_plus4_lsb settling_minus3_to_minus4_lsb settling_minus0_to_plus0_lsb
print settling_minus0_to_plus63_lsb settling_minus0_to_minus63_lsb settling_plus63_to_minus63_lsb
print settling_error_lsb
.endc
.end
