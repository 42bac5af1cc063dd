* ota_noise: input-referred noise of the amplifier from 1 kHz to 1 MHz

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.9 ac 1
ibias vdd ibias dc 10u
xdut inp inn out ibias vdd vss ota

* hold the output at vref for dc, open the loop above 1 Hz
lhold out inn 1e9
chold inn 0 1
cload out 0 1p

.control
noise v(out) vref dec 50 1k 1meg
setplot noise2
let input_noise_uvrms = inoise_total * 1e6
print input_noise_uvrms
setplot noise1
let density_1k = inoise_spectrum[0] * 1e9
let density_1meg = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
print density_1k density_1meg
.endc
.end
