* ota_ac: open-loop gain of the amplifier with its output held at vref

vdd vdd 0 {vdd}
vss vss 0 0
vref inp 0 dc 0.9 ac 1
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc 10u
xdut inp inn out ibias vdd vss ota

* hold the output at vref minus vshift for dc, open the loop above 1 Hz
lhold out shifted 1e9
vshift inn shifted dc 0
chold inn 0 1
cload out 0 1p

.control
op
let fold_right_v = v(xdut.fold_right)
let sink_right_v = v(xdut.sink_right)
let tail_v = v(xdut.tail)
let supply_ua = -i(vdd) * 1e6
print fold_right_v sink_right_v tail_v supply_ua
ac dec 20 1 1e9
meas ac dc_gain_db find vdb(out) at=10
meas ac unity_gain_hz when vdb(out)=0
let phase_deg = 180 / pi * cph(out)
meas ac phase_at_unity_deg find phase_deg when vdb(out)=0

* hold the output at the ends of the swing, where out = 0.9 V - vshift
alter vshift dc = 0.57
op
let held_out_0v33_v = v(out)
print held_out_0v33_v
ac dec 10 5 20
meas ac gain_at_0v33_db find vdb(out) at=10
alter vshift dc = 0.50
op
let held_out_0v4_v = v(out)
print held_out_0v4_v
ac dec 10 5 20
meas ac gain_at_0v4_db find vdb(out) at=10
alter vshift dc = -0.50
op
let held_out_1v4_v = v(out)
print held_out_1v4_v
ac dec 10 5 20
meas ac gain_at_1v4_db find vdb(out) at=10
alter vshift dc = -0.57
op
let held_out_1v47_v = v(out)
print held_out_1v47_v
ac dec 10 5 20
meas ac gain_at_1v47_db find vdb(out) at=10
.endc
.end
