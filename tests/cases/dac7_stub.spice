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

* kit devices under the names of dac7's saturation-checked devices, none of them on out:
* nfets at 0.5 V, pfets at 0.5 V from vdd, xzero_in off at 20 mV, and xsource_switch on with its drain
* lowest at code 0 with out at 0.85 V, where it is the least margin
vstub_n_drain stub_n_drain vss 0.5
vstub_n_gate stub_n_gate vss 0.7
vstub_low stub_low vss 0.02
vstub_p_drain vdd stub_p_drain 0.5
vstub_p_gate vdd stub_p_gate 0.7
bstub_switch stub_switch vss v = 0.1 + 0.4 * v(code6, vss) / v(vdd, vss) + 0.05 * v(code0, vss) / v(vdd, vss)
+ + 0.2 * (v(out, vss) - 0.9)
xreference_2 stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xreference_cascode stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xunit_pull_2 stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xunit_pull_cascode stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xzero_cancel_2 stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xzero_out stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmirror_input stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmirror_cascode stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmirror_output stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xsink_switch stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xsource_follower stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xsource_follower_sink stub_n_drain stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xzero_in stub_low vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xsource_switch stub_switch stub_n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xreference_units_2 stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xreference_switch stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmatrix_0_units_2 stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmatrix_14_units_2 stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xbinary_one_units_2 stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xstanding_units_2 stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmatrix_0_sum stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmatrix_0_dump stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmatrix_14_sum stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xstanding_sum stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsource_input stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsource_input_cascode stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsource_output stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xsource_output_cascode stub_p_drain stub_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends dac7
