* dac7: {{ template }} with {{ sizes }}
{#- a unit is a stack of unit_series pfets; the units of a cell always switch together, so they are drawn
    as one stack of their total width, which has the mismatch of their sum -#}
{%- macro stack(prefix, bottom, name, units) -%}
{%- for part in range(array.unit_series) %}
x{{ prefix }}_{{ part }} {{ bottom if loop.last else prefix ~ "_" ~ (part + 1) }} unit_gate {{ "vdd" if loop.first else prefix ~ "_" ~ part }} vdd {{ wide(name, units) }}
{%- endfor %}
{%- endmacro -%}
{#- each iref mirror unit is a stack of bias_series nfets, its source part on vss -#}
{%- macro bias(prefix, drain, name, copies=1) -%}
{%- for part in range(array.bias_series) %}
x{{ prefix }}_{{ part }} {{ drain if loop.last else prefix ~ "_" ~ (part + 1) }} iref {{ "vss" if loop.first else prefix ~ "_" ~ part }} vss {{ wide(name, copies * count(name)) }}
{%- endfor %}
{%- endmacro -%}
{#- branches that take switching charge run at this many times their quiet copy's current -#}
{%- set copies = 8 -%}
{%- macro inverter(name, output, input, low, high) %}
x{{ name }}_p {{ output }} {{ input }} {{ high }} vdd {{ whole("logic_p") }}
x{{ name }}_n {{ output }} {{ input }} {{ low }} vss {{ whole("logic_n") }}
{%- endmacro -%}
{%- macro nor(name, output, first, second) %}
x{{ name }}_p1 {{ name }}_series {{ first }} vdd vdd {{ whole("logic_p") }}
x{{ name }}_p2 {{ output }} {{ second }} {{ name }}_series vdd {{ whole("logic_p") }}
x{{ name }}_n1 {{ output }} {{ first }} vss vss {{ whole("logic_n") }}
x{{ name }}_n2 {{ output }} {{ second }} vss vss {{ whole("logic_n") }}
{%- endmacro -%}
{%- macro nand(name, output, first, second) %}
x{{ name }}_p1 {{ output }} {{ first }} vdd vdd {{ whole("logic_p") }}
x{{ name }}_p2 {{ output }} {{ second }} vdd vdd {{ whole("logic_p") }}
x{{ name }}_n1 {{ output }} {{ first }} {{ name }}_series vss {{ whole("logic_n") }}
x{{ name }}_n2 {{ name }}_series {{ second }} vss vss {{ whole("logic_n") }}
{%- endmacro -%}
{#- a gate driven between vss and a bias rail: a pass nfet with a full-swing gate lifts it, the rail's own
    pfet holds it at the rail -#}
{%- macro rail_driver(name, output, on, off, rail) %}
x{{ name }}_p {{ output }} {{ off }} {{ rail }} {{ rail }} {{ wide("logic_p", 4) }}
x{{ name }}_pass {{ rail }} {{ on }} {{ output }} vss {{ wide("logic_n", 4) }}
x{{ name }}_n {{ output }} {{ off }} vss vss {{ whole("logic_n") }}
{%- endmacro -%}
{#- output = not (row_current and column or row_full) -#}
{%- macro select(name, output, current, column, full) %}
x{{ name }}_p1 {{ name }}_pull {{ current }} vdd vdd {{ whole("logic_p") }}
x{{ name }}_p2 {{ name }}_pull {{ column }} vdd vdd {{ whole("logic_p") }}
x{{ name }}_p3 {{ output }} {{ full }} {{ name }}_pull vdd {{ whole("logic_p") }}
x{{ name }}_n1 {{ output }} {{ current }} {{ name }}_series vss {{ whole("logic_n") }}
x{{ name }}_n2 {{ name }}_series {{ column }} vss vss {{ whole("logic_n") }}
x{{ name }}_n3 {{ output }} {{ full }} vss vss {{ whole("logic_n") }}
{%- endmacro -%}
{#- a cell of units steered by two switches in saturation, low level switch_low -#}
{%- macro cell(name, units, off, switch) %}
{{- stack(name ~ "_units", name, "unit", units) }}
{{- inverter(name ~ "_dump_driver", name ~ "_dump_gate", off, "switch_low", "vdd") }}
{{- inverter(name ~ "_sum_driver", name ~ "_sum_gate", name ~ "_dump_gate", "switch_low", "vdd") }}
x{{ name }}_sum sum {{ name }}_sum_gate {{ name }} vdd {{ whole(switch) }}
x{{ name }}_dump vss {{ name }}_dump_gate {{ name }} vdd {{ whole(switch) }}
{%- endmacro %}

.subckt dac7 code6 code5 code4 code3 code2 code1 code0 out iref vdd vss

* iref diode, cascoded as its copies are
{{- bias("reference", "reference_drain", "reference") }}
xreference_cascode iref cascode_reference reference_drain vss {{ whole("reference_cascode") }}

* bias of the cascodes and the follower: gates of the nfet and pfet cascodes, and a lower gate for the cascodes
* of the iref mirror, whose unit reference sits near 0.4 V at ss_cold
* The pfet feeds sit on a quiet branch of their own. On switch_low they would take up the charge that the
* core switch drivers dump there at each code step, and a 1 uA diode takes microseconds to remove it.
{{- bias("feed_pull", "feed_gate", "switch_low_pull") }}
xfeed_diode feed_gate feed_gate vdd vdd {{ whole("switch_low_diode") }}
xcascode_n_feed cascode_n feed_gate vdd vdd {{ whole("cascode_n_feed") }}
xcascode_n_diode cascode_n cascode_n vss vss {{ whole("cascode_n_diode") }}
xcascode_reference_feed cascode_reference feed_gate vdd vdd {{ whole("cascode_reference_feed") }}
xcascode_reference_diode cascode_reference cascode_reference vss vss {{ whole("cascode_reference_diode") }}
{{- bias("cascode_p_pull", "cascode_p", "cascode_p_pull") }}
xcascode_p_diode cascode_p cascode_p vdd vdd {{ whole("cascode_p_diode") }}

* low level of the core switches, a copy of the feed branch at eight times its current
{{- bias("switch_low_pull", "switch_low", "switch_low_pull", copies) }}
xswitch_low_diode switch_low switch_low vdd vdd {{ wide("switch_low_diode", copies) }}

* unit reference: the iref copy pulls its units through an always-on switch
{{- bias("unit_pull", "unit_pull_drain", "unit_pull") }}
xunit_pull_cascode unit_gate cascode_reference unit_pull_drain vss {{ whole("unit_pull_cascode") }}
{{- stack("reference_units", "reference_cell", "reference_unit", count("reference_unit")) }}
xreference_switch unit_gate switch_low reference_cell vdd {{ whole("reference_switch") }}

* row and column decoder of the upper four bits
{{- inverter("code5_inverter", "code5_b", "code5", "vss", "vdd") }}
{{- inverter("code4_inverter", "code4_b", "code4", "vss", "vdd") }}
{{- nor("row_none", "current_0", "code5", "code4") }}
{{- inverter("row_any", "full_0", "current_0", "vss", "vdd") }}
{{- nand("row_both", "full_2_b", "code5", "code4") }}
{{- inverter("row_all", "full_2", "full_2_b", "vss", "vdd") }}
{{- nor("row_one", "current_1", "code5", "code4_b") }}
{{- nor("row_two", "current_2", "code5_b", "code4") }}
{{- nor("column_none", "column_0_b", "code3", "code2") }}
{{- inverter("column_any", "column_0", "column_0_b", "vss", "vdd") }}
{{- nand("column_both", "column_2_b", "code3", "code2") }}
{{- inverter("column_all", "column_2", "column_2_b", "vss", "vdd") }}
{%- set full = ["full_0", "code5", "full_2", "vss"] %}
{%- set current = ["current_0", "current_1", "current_2", "full_2"] %}
{%- set column = ["column_0", "code3", "column_2", "vss"] %}

* matrix of 15 cells of four units, cell 4 x row + column on below the upper code
{%- for index in range(15) %}
{%- set row = index // 4 %}{% set place = index % 4 %}
{{- select("matrix_" ~ index ~ "_select", "matrix_" ~ index ~ "_off", current[row], column[place], full[row]) }}
{{- cell("matrix_" ~ index, 4, "matrix_" ~ index ~ "_off", "matrix_switch") }}
{%- endfor %}

* binary cells of the lower two bits
{{- inverter("binary_two_select", "binary_two_off", "code1", "vss", "vdd") }}
{{- cell("binary_two", 2, "binary_two_off", "binary_two_switch") }}
{{- inverter("binary_one_select", "binary_one_off", "code0", "vss", "vdd") }}
{{- cell("binary_one", 1, "binary_one_off", "binary_one_switch") }}

* standing units, always steered to the mirror
{{- stack("standing_units", "standing", "standing_unit", count("standing_unit")) }}
xstanding_sum sum switch_low standing vdd {{ whole("standing_switch") }}
xstanding_dump vss vdd standing vdd {{ whole("standing_switch") }}

* output mirror: ten input units, one output unit, cascoded, gates on the sum node
xmirror_input mirror_drain sum vss vss {{ wide("mirror_input", count("mirror_input")) }}
xmirror_cascode sum cascode_n mirror_drain vss {{ whole("mirror_cascode") }}
xmirror_output mirror_output_drain sum vss vss {{ whole("mirror_output") }}

* sign: the output unit sinks from out or feeds the source mirror, the zero cancel the other way;
* the cancel's switches are its cascodes, driven to the iref mirror's cascode level so its units sit as the reference does
* The sign switches' high levels are copies of cascode_n and cascode_reference at eight times their current,
* so a sign change charges the switch gates in a few ns and leaves the mirrors' cascodes alone. All four
* gates are driven from code6 through the same two inverters, so the output unit and the zero cancel
* change over together. The rail pfets sit in wells tied to their rails, since with the well at vdd they
* barely conduct at ss_cold.
xsign_high_feed sign_high feed_gate vdd vdd {{ wide("cascode_n_feed", copies * count("cascode_n_feed")) }}
xsign_high_diode sign_high sign_high vss vss {{ wide("cascode_n_diode", copies) }}
xzero_high_feed zero_high feed_gate vdd vdd {{ wide("cascode_reference_feed", copies * count("cascode_reference_feed")) }}
xzero_high_diode zero_high zero_high vss vss {{ wide("cascode_reference_diode", copies) }}
{{- inverter("sign_inverter", "code6_b", "code6", "vss", "vdd") }}
{{- inverter("sign_buffer", "code6_d", "code6_b", "vss", "vdd") }}
{{- rail_driver("sink_driver", "sign_b", "code6_b", "code6_d", "sign_high") }}
{{- rail_driver("source_driver", "sign", "code6_d", "code6_b", "sign_high") }}
xsink_switch out sign_b mirror_output_drain vss {{ whole("sink_switch") }}
xsource_switch source_input sign mirror_output_drain vss {{ whole("source_switch") }}
{{- bias("zero_cancel", "zero_drain", "zero_cancel") }}
{{- rail_driver("zero_in_driver", "zero_sign_b", "code6_b", "code6_d", "zero_high") }}
{{- rail_driver("zero_out_driver", "zero_sign", "code6_d", "code6_b", "zero_high") }}
xzero_out out zero_sign zero_drain vss {{ whole("zero_switch") }}
xzero_in source_input zero_sign_b zero_drain vss {{ whole("zero_switch") }}

* source mirror of equal units, cascoded; a follower drives its gates, so its input sits near out,
* and a MOS capacitor on the input keeps the loop through the follower from ringing
xfollower_feed follower_bias feed_gate vdd vdd {{ whole("follower_feed") }}
xfollower_diode follower_bias follower_bias vss vss {{ whole("follower_diode") }}
xsource_input source_input_drain source_gate vdd vdd {{ wide("source_input", count("source_input")) }}
xsource_input_cascode source_input cascode_p source_input_drain vdd {{ whole("source_cascode") }}
xsource_follower vdd source_input source_gate vss {{ whole("source_follower") }}
xsource_follower_sink source_gate follower_bias vss vss {{ whole("source_follower_sink") }}
xsource_compensation vss source_input vss vss {{ whole("source_compensation") }}
xsource_output source_output_drain source_gate vdd vdd {{ wide("source_output", count("source_output")) }}
xsource_output_cascode out cascode_p source_output_drain vdd {{ whole("source_cascode") }}

.ends dac7
