* dac7_stub: a sign-magnitude current DAC of ideal elements with known levels, for tests of dac_static

.subckt dac7 code6 code5 code4 code3 code2 code1 code0 out iref vdd vss
.param bit3_sink=8.25 bit5_source=31.6 gain_source=1.01 gain_sink=0.99
.param zero_split=30n leak=5n leak_slope=100n slope_source=0.4 slope_sink=0.2

* reference input: 10 uA into 50 kOhm sets the unit to 16 uA / 63
rreference iref vss 50k

* code bits at half the supply
bsign sign vss v = v(code6, vss) > 0.5 * v(vdd, vss) ? 1 : 0
bmagnitude_source magnitude_source vss v =
+ (v(code0, vss) > 0.5 * v(vdd, vss) ? 1 : 0)
+ + (v(code1, vss) > 0.5 * v(vdd, vss) ? 2 : 0)
+ + (v(code2, vss) > 0.5 * v(vdd, vss) ? 4 : 0)
+ + (v(code3, vss) > 0.5 * v(vdd, vss) ? 8 : 0)
+ + (v(code4, vss) > 0.5 * v(vdd, vss) ? 16 : 0)
+ + (v(code5, vss) > 0.5 * v(vdd, vss) ? bit5_source : 0)
bmagnitude_sink magnitude_sink vss v =
+ (v(code0, vss) > 0.5 * v(vdd, vss) ? 1 : 0)
+ + (v(code1, vss) > 0.5 * v(vdd, vss) ? 2 : 0)
+ + (v(code2, vss) > 0.5 * v(vdd, vss) ? 4 : 0)
+ + (v(code3, vss) > 0.5 * v(vdd, vss) ? bit3_sink : 0)
+ + (v(code4, vss) > 0.5 * v(vdd, vss) ? 16 : 0)
+ + (v(code5, vss) > 0.5 * v(vdd, vss) ? 32 : 0)

* output: each side falls with its own slope of out from 0.9 V, plus a zero split and a leak
bout vss out i = v(iref, vss) / 50k * 16 / 630 * (
+ v(sign, vss) * gain_source * v(magnitude_source, vss) * (1 - slope_source * (v(out, vss) - 0.9))
+ - (1 - v(sign, vss)) * gain_sink * v(magnitude_sink, vss) * (1 + slope_sink * (v(out, vss) - 0.9)))
+ + (2 * v(sign, vss) - 1) * zero_split + leak - leak_slope * (v(out, vss) - 0.9)
.ends dac7
