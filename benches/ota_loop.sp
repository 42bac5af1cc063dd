* ota_loop: loop gain of the amplifier in the integrator, broken at the inverting input

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.9
ibias vdd ibias dc 10u
xdut inp inn out ibias vdd vss ota

* integrator with both resistors on the pixel node
vtest inn pixel dc 0 ac 1
itest 0 pixel dc 0 ac 0
ci out pixel 8p
* hold out at the pixel level for the operating point, open at the loop's frequencies
lhold out pixel 1e9
cpixel pixel 0 2p
rreference vdd pixel 10k
rbolometer pixel 0 10k
cload out 0 1p

.control
* voltage injection, then current injection at the same break (Middlebrook, in Tian's form)
* The pair's gate is not small against the pixel node, so the voltage half alone reads the margin high.
ac dec 50 1k 1g
let voltage_loop = -v(pixel) / v(inn)
alter vtest acmag = 0
alter itest acmag = 1
ac dec 50 1k 1g
let current_loop = -(1 + i(vtest)) / i(vtest)
let loop = (ac1.voltage_loop * current_loop - 1) / (ac1.voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let fraction = mag(loop / (1 + loop))

* the last fall through 0 dB, because the loop gain also rises through it near 1 kHz
meas ac crossover_hz when loop_db=0 fall=last
meas ac phase_at_crossover_deg find loop_phase when loop_db=0 fall=last
let phase_margin_deg = 180 + phase_at_crossover_deg
print phase_margin_deg
meas ac loop_gain_at_1meg_db find loop_db at=1e6
meas ac charge_fraction_at_1meg find fraction at=1e6

* the voltage half alone, as the first version of this bench read it
let voltage_db = db(ac1.voltage_loop)
let voltage_phase = 180 / pi * cph(ac1.voltage_loop)
meas ac voltage_crossover_hz when voltage_db=0 fall=last
meas ac voltage_phase_at_crossover_deg find voltage_phase when voltage_db=0 fall=last
let voltage_phase_margin_deg = 180 + voltage_phase_at_crossover_deg
print voltage_phase_margin_deg
.endc
.end
