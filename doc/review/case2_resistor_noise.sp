* case2_resistor_noise: noise current of the bolometer and the reference resistor into a held pixel node
.temp 27

* resistors at 10 kOhm, pixel node held at 0.9 V
vbias top 0 1.8
rreference top pixel 10k
rbolometer pixel 0 10k
vsense pixel hold 0
vhold hold 0 0.9

* sense the current as a voltage, one ohm per ampere
hsense sensed 0 vsense 1
rsensed sensed 0 1
vin in 0 dc 0 ac 1
rin in 0 1

.control
noise v(sensed) vin lin 3 1k 3k
setplot noise1
let density = onoise_spectrum[0]
let window_rms_na = density * sqrt(1 / (2 * 250n)) * 1e9
print density window_rms_na
.endc
.end
