* dac7_poles: a sign-magnitude DAC of ideal elements, each magnitude bit settling on its own pole, for tests of dac_settling

.subckt dac7 code6 code5 code4 code3 code2 code1 code0 out iref vdd vss
.param source0=40n source1=40n source2=40n source3=40n source4=40n source5=40n
.param sink0=40n sink1=40n sink2=40n sink3=40n sink4=40n sink5=40n
.param fall=40n

* each bit's state rises on the time constant of its side and bit, and falls on fall
cstate0 state0 vss 1p
cstate1 state1 vss 1p
cstate2 state2 vss 1p
cstate3 state3 vss 1p
cstate4 state4 vss 1p
cstate5 state5 vss 1p
bstate0 vss state0 i = 1p * (v(code0, vss) / v(vdd, vss) - v(state0, vss)) / (v(code0, vss) / v(vdd, vss) > v(state0, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source0} : {sink0}) : {fall})
bstate1 vss state1 i = 1p * (v(code1, vss) / v(vdd, vss) - v(state1, vss)) / (v(code1, vss) / v(vdd, vss) > v(state1, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source1} : {sink1}) : {fall})
bstate2 vss state2 i = 1p * (v(code2, vss) / v(vdd, vss) - v(state2, vss)) / (v(code2, vss) / v(vdd, vss) > v(state2, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source2} : {sink2}) : {fall})
bstate3 vss state3 i = 1p * (v(code3, vss) / v(vdd, vss) - v(state3, vss)) / (v(code3, vss) / v(vdd, vss) > v(state3, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source3} : {sink3}) : {fall})
bstate4 vss state4 i = 1p * (v(code4, vss) / v(vdd, vss) - v(state4, vss)) / (v(code4, vss) / v(vdd, vss) > v(state4, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source4} : {sink4}) : {fall})
bstate5 vss state5 i = 1p * (v(code5, vss) / v(vdd, vss) - v(state5, vss)) / (v(code5, vss) / v(vdd, vss) > v(state5, vss) ? (v(code6, vss) > v(vdd, vss) / 2 ? {source5} : {sink5}) : {fall})

* nominal LSB of 16 uA / 63 per unit of weight, sourced into out when code6 is high
bout vss out i = 16u / 63 * (2 * v(code6, vss) / v(vdd, vss) - 1)
+ * (v(state0, vss) + 2 * v(state1, vss) + 4 * v(state2, vss) + 8 * v(state3, vss) + 16 * v(state4, vss) + 32 * v(state5, vss))

* reference pin load
riref iref vss 10k
.ends dac7
