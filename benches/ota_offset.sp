* ota_offset: input offset of the amplifier as a unity-gain follower

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.9
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc 10u
xdut inp out out ibias vdd vss ota
cload out 0 1p

.control
op
let offset_mv = (v(out) - v(inp)) * 1e3
print offset_mv
.endc
.end
