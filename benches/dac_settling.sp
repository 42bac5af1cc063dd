* dac_settling: charge of the 250 ns to 500 ns window after five code steps, against each step's final current

vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref dc 10u
vout out 0 dc 0.9
xdut code6 code5 code4 code3 code2 code1 code0 out iref vdd vss dac7

* signed codes before and after the step, decoded into sign and magnitude bits at 0 and vdd
* The edge source is 0 at time 0 and 1 in dc, so each transient starts from the operating point at
* the first code, and op solves the second.
vfirst first_code 0 dc 0
vsecond second_code 0 dc 0
vedge edge 0 dc 1 pwl(0 0 1n 1)
.func sign(code) {code > 0 ? 1 : 0}
.func bit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
bcode6 code6 0 v = v(vdd) * (sign(v(first_code)) + (sign(v(second_code)) - sign(v(first_code))) * v(edge))
bcode5 code5 0 v = v(vdd) * (bit(v(first_code), 32) + (bit(v(second_code), 32) - bit(v(first_code), 32)) * v(edge))
bcode4 code4 0 v = v(vdd) * (bit(v(first_code), 16) + (bit(v(second_code), 16) - bit(v(first_code), 16)) * v(edge))
bcode3 code3 0 v = v(vdd) * (bit(v(first_code), 8) + (bit(v(second_code), 8) - bit(v(first_code), 8)) * v(edge))
bcode2 code2 0 v = v(vdd) * (bit(v(first_code), 4) + (bit(v(second_code), 4) - bit(v(first_code), 4)) * v(edge))
bcode1 code1 0 v = v(vdd) * (bit(v(first_code), 2) + (bit(v(second_code), 2) - bit(v(first_code), 2)) * v(edge))
bcode0 code0 0 v = v(vdd) * (bit(v(first_code), 1) + (bit(v(second_code), 1) - bit(v(first_code), 1)) * v(edge))

.control
* keep only the output current, and skip the node listing of each transient's operating point
save i(vout)
option noinit

setplot new
set results = $curplot
compose firsts values 0 0 1 3 (-3)
compose seconds values 1 (-1) (-1) 4 (-4)
let error = vector(5)
let final = vector(5)
let lsb = 16u / 63

* run each step, the final current first
* A maximum step of 0.25 ns resolves every figure to about 3e-5 LSB, since halving it moves none
* of them by more than that on a transistor-level stand-in. A step of 1 ns errs by up to 7e-4 LSB.
foreach index 0 1 2 3 4
  let first = {$results}.firsts[$index]
  let second = {$results}.seconds[$index]
  alter vfirst dc = $&first
  alter vsecond dc = $&second
  op
  let {$results}.final[$index] = i(vout)
  tran 0.25n 505n 0 0.25n
  meas tran window_charge integ i(vout) from=250n to=500n
  let {$results}.error[$index] = abs(window_charge - {$results}.final[$index] * 250n) / ({$results}.lsb * 250n)
end

* figures in nominal LSB x 250 ns
setplot $results
let settling_zero_to_plus1_lsb = error[0]
let settling_zero_to_minus1_lsb = error[1]
let settling_plus1_to_minus1_lsb = error[2]
let settling_plus3_to_plus4_lsb = error[3]
let settling_minus3_to_minus4_lsb = error[4]
let settling_error_lsb = vecmax(error)
print settling_zero_to_plus1_lsb settling_zero_to_minus1_lsb settling_plus1_to_minus1_lsb
print settling_plus3_to_plus4_lsb settling_minus3_to_minus4_lsb settling_error_lsb
.endc
.end
