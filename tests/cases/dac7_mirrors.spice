* dac7_mirrors: a rough transistor-level stand-in for dac7, for the time step of dac_settling

.subckt dac7 code6 code5 code4 code3 code2 code1 code0 out iref vdd vss

* iref into an nmos diode, copied into a pmos diode of four units of 2.5 uA
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=1
xreference_copy bias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=1
xbias bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=4

* one standing unit and the binary-weighted units of the magnitude
xstanding core bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1
xunit0 unit0 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=1
xunit1 unit1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=2
xunit2 unit2 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=4
xunit3 unit3 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=8
xunit4 unit4 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=16
xunit5 unit5 bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=32

* inverted code bits
xinverter_p0 inverted0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n0 inverted0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p1 inverted1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n1 inverted1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p2 inverted2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n2 inverted2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p3 inverted3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n3 inverted3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p4 inverted4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n4 inverted4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p5 inverted5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n5 inverted5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinverter_p6 inverted6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinverter_n6 inverted6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* each unit steered into the core when its bit is high, and to vss when low
xon0 core inverted0 unit0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff0 vss code0 unit0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xon1 core inverted1 unit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff1 vss code1 unit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xon2 core inverted2 unit2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff2 vss code2 unit2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xon3 core inverted3 unit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff3 vss code3 unit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xon4 core inverted4 unit4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff4 vss code4 unit4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xon5 core inverted5 unit5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xoff5 vss code5 unit5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* output mirror of ten to one, sinking from out or, through a pmos mirror, sourcing into it
xmirror_input core core vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10
xmirror_output mirrored core vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1
xsink out inverted6 mirrored vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsource source_gate code6 mirrored vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsource_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=1
xsource_output out source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=1
.ends dac7
