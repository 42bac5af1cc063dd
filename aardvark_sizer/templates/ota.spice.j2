* ota: {{ template }} with {{ sizes }}

.subckt ota inp inn out ibias vdd vss

* bias from ibias
xbias_diode ibias ibias vss vss {{ whole("bias_diode") }}
xtail tail ibias vss vss {{ whole("tail") }}
xbias_sink_p bias_p ibias vss vss {{ whole("bias_sink_p") }}
xbias_sink_c cascode_p_gate ibias vss vss {{ whole("bias_sink_c") }}
xbias_source_p bias_p bias_p vdd vdd {{ whole("bias_source_p") }}
xbias_source_n cascode_n_gate bias_p vdd vdd {{ whole("bias_source_n") }}
xbias_cascode_p cascode_p_gate cascode_p_gate vdd vdd {{ whole("bias_cascode_p") }}
xbias_cascode_n cascode_n_gate cascode_n_gate vss vss {{ whole("bias_cascode_n") }}

* input pair
xinput_plus fold_left inp tail vss {{ whole("input_plus") }}
xinput_minus fold_right inn tail vss {{ whole("input_minus") }}

* folding current sources
xsource_left fold_left bias_p vdd vdd {{ whole("source_left") }}
xsource_right fold_right bias_p vdd vdd {{ whole("source_right") }}

* pmos cascodes
xcascode_p_left mirror cascode_p_gate fold_left vdd {{ whole("cascode_p_left") }}
xcascode_p_right out cascode_p_gate fold_right vdd {{ whole("cascode_p_right") }}

* nmos cascode mirror
xcascode_n_left mirror cascode_n_gate sink_left vss {{ whole("cascode_n_left") }}
xcascode_n_right out cascode_n_gate sink_right vss {{ whole("cascode_n_right") }}
xsink_left sink_left mirror vss vss {{ whole("sink_left") }}
xsink_right sink_right mirror vss vss {{ whole("sink_right") }}

.ends ota
