* ota_ac: open-loop gain of the amplifier with its output held at vref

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
ac dec 20 1 1e9
meas ac dc_gain_db find vdb(out) at=10
meas ac unity_gain_hz when vdb(out)=0
let phase_deg = 180 / pi * cph(out)
meas ac phase_at_unity_deg find phase_deg when vdb(out)=0
.endc
.end
